# Mixer and chain design failures

The mixer is two NMOS switching quads whose sources are the transconductor drains of the baseband
mirrors. Both quads share one load: a base rppd resistor per side and three switched rppd legs that
lower the load in 3 dB steps. The LO reaches the quad gates through series cap_cmim, and the gates
are biased from a divider near VDD.

## Switched shunt capacitance did not switch

The first load gave each leg its own cap_cmim across the leg resistor, so that the load's RC would
stay fixed as legs switched in. An off leg still hung its capacitor on the output through the
PMOS switch's drain capacitance, which is of the same size. An AC run of the load at tt gave the
output pole near 1.6 GHz and RL steps of 1.35, 1.69 and 1.97 dB at 2.444 GHz against 3 dB. We
removed the leg capacitors and sized the leg resistors for the fixed capacitance instead.

## Quad sources too low for the transconductors

With the switch gates at 0.8 VDD the quad sources sat near 0.29 V at the top code (CW runs of the
whole chain at tt, 12 ns, outside the project benches), and at 0.24 V at ss_cold. The baseband's
output units need their Vdsat plus 0.1 V, about 0.31 V at ss_cold and 0.40 V at ss_hot, so they ran
near triode and the baseband's -3fBB line rose. We raised the gate bias to 0.94 VDD. The same CW
runs then read the lowest quad source at 0.46 V (tt) and 0.35 V (ss_cold).

## Gain legs tuned on a static LO were wrong in operation

The leg resistors were first sized by AC runs with the quad gates held at a static switched state
and a 40 fF estimate for the driver input. In the gain bench the first RL step at one mirror unit
came out at 4.4 dB and the top one at 3.7 dB. The driver's input is 0.32 pF a side, and the quads'
conversion gain falls as the load rises. We re-sized the legs from transient CW runs of the whole
chain at one and eight mirror units, aiming each RL step at about half of the measured 6 dB unit
doubling, which itself falls to 4.8 dB between four and eight units.

## Gain bench latches undefined at the operating point

The first gain bench started each setting from an operating point with the DAC flip-flops
unresolved. Some settings came out with the wrong code in one path, and the baseband filter needs
about 100 ns to recover. The bench now holds each DAC slave node at its code through .ic while the
operating point is solved (no uic), so each setting starts with the baseband settled.

## Output power short of the specification's -3 dBm

The first whole-chain run at tt gave -6.3 dBm. The plan expected 0.15 V peak at the driver input,
but the mixer output pole sits near 2.1 GHz with the driver's 0.32 pF input, so the wanted line at
the driver input was about 0.11 V. We raised the DAC unit to 9 uA, widened the baseband filter to
500 ohm, raised the code table's tone from 6.5 to 6.96 codes, and set the balun to 576 ohm
differential. `signoff sim signoff/elmtx.toml chain --corner ss_hot` then read -3.27 dBm. Each
remaining knob we tried (base load 200 ohm, balun 250 ohm, wider or longer quad switches, a
smaller LO swing) moved ss_hot by 0.3 dB or less in CW runs, or cost headroom. With the DAC unit at
10 uA (next note) the sign-off run (`signoff run signoff/elmtx.toml`) read -2.91 dBm at ss_hot and
-1.27 dBm at tt, so the row holds with only 0.09 dB to spare at ss_hot. The larger balun ratio
costs the driver its stack headroom at the ss_cold trough (see the driver notes).

## Bench reference inflated every bias current

The first benches fed IREF from 50 uA with 200 kOhm to VDD as the source's output resistance. That
resistor added 3.5 uA, so every block ran about 7% above its nominal current, and the output power
above was read with it. We raised the source resistance to 1 MOhm (0.7 uA), set the DAC unit to
10 uA at the nominal reference, and sized the divider and driver copies in the bias block at 1.07
times the reference, which is the current those two blocks were sized for.

## Gain span and step error short at the top of the table

The sign-off run read a span of 23.74 dB at tt and 22.96 dB at ss_hot, against 24 dB, and a
largest step error of 1.06 dB at tt and 1.35 dB at ff_cold, against 1 dB. The RL steps hold near
3 dB at one and two mirror units, but each doubling of the units gives 5.5, 5.2 and 4.8 dB at tt.
CW runs with ideal current sinks in place of the mirror outputs gave 1.94 times the converted
current from four to eight units, where the mirror outputs gave 1.75, so the loss is in the output
array and not in the quads. A trial with 50 um units (lower Vdsat, same density) and 340 ohm filter
resistors gave the same 4.7 dB doubling, so thin headroom alone does not explain it; the array's
drain capacitance and output conductance at the quad sources were not separated. At ff_cold the legs' PMOS switches are
stronger, so the RL steps grow to 3.4 dB and the unit steps shrink to 1.7 dB. This is the first
recorded attempt. The next one should separate the array's drain capacitance from its output
conductance at the quad sources, and make the switch resistance a smaller part of each leg.
