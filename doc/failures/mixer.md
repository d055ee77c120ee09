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

With the switch gates at 0.8 VDD the quad sources sat below the output units' Vdsat plus 0.1 V at
the top code in short CW runs of the whole chain that were not kept as benches, so the units ran
near triode and the baseband's -3fBB line rose. We raised the gate bias to 0.94 VDD, and later to
0.95 VDD (Quad sources dipping at the LO crossings). The operating point at the crossing level is
now measured by bbop and the dip under the running LO by arraycw and the chain (Baseband runs).

## Gain legs tuned on a static LO were wrong in operation

The leg resistors were first sized by AC runs with the quad gates held at a static switched state
and a 40 fF estimate for the driver input. In the gain bench the first RL step at one mirror unit
came out at 4.4 dB and the top one at 3.7 dB. The driver's input is far larger than that estimate (0.23 pF a side at tt in drvin), and the quads'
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
but the mixer output pole sits low with the driver's input capacitance on it, so the wanted line at
the driver input was about 0.11 V. We raised the DAC unit to 9 uA, widened the baseband filter to
500 ohm, raised the code table's tone from 6.5 to 6.96 codes, and set the balun to 576 ohm
differential. `signoff sim signoff/elmtx.toml chain --corner ss_hot` then read -3.27 dBm. Each
remaining knob we tried (base load 200 ohm, balun 250 ohm, wider or longer quad switches, a
smaller LO swing) moved ss_hot little in CW runs that were not kept as benches, or cost headroom. With the DAC unit at
10 uA (next note) the sign-off run (`signoff run signoff/elmtx.toml`) read -2.91 dBm at ss_hot and
-1.27 dBm at tt, so the row holds with only 0.09 dB to spare at ss_hot. The larger balun ratio
costs the driver its stack headroom at the ss_cold trough (see the driver notes).

At the 4.8 GHz LO and with the quad-source capacitors (Quad sources dipping at the LO crossings, below), `signoff sim
signoff/elmtx.toml chain --corner CORNER` reads -0.73 dBm (tt), -2.23 dBm (ss_hot), -0.14 dBm
(ss_cold) and 0.23 dBm (ff_cold), and -2.39 dBm at the ff, 85 C, 1.14 V crossing (`--corner
ff_cold --at temp=85 --at vdd=1.14`). The worst case is 0.61 dB above the specification, short of
the 1 dB we want to keep for extraction and mismatch.

## Bench reference inflated every bias current

The first benches fed IREF from 50 uA with 200 kOhm to VDD as the source's output resistance. That
resistor added 3.5 uA, so every block ran about 7% above its nominal current, and the output power
above was read with it. We raised the source resistance to 1 MOhm (0.7 uA), set the DAC unit to
10 uA at the nominal reference, and sized the divider and driver copies in the bias block at 1.07
times the reference, which is the current those two blocks were sized for.

## Benches off the specification's LO frequency

The chain and gain benches drove the LO at 4.88 GHz, a 2.44 GHz carrier, and the gain bench
measured its line at a fixed 2.44 GHz, while the specification's bench feeds a 4.8 GHz LO. Every
chain figure up to the first sign-off run and the tank tuning were made off that frequency. The
benches now run at flo = 4.8 GHz. The gain bench reads its carrier as flo/2 from the deck's own
parameter (.csparam), and the chain deck writes flo into its waveform file, where the spectrum
script takes it from. The driver benches moved to the 2.4 GHz carrier and its 4 MHz lines (2.404,
7.196 and 2.388 GHz), and the tank and balun are centred on the band (Driver design failures).

## Quad sources dipping at the LO crossings

At the top setting each quad source follows the higher of its two switch gates, so it falls at
every LO crossing, where both switches carry half the current at the bias voltage. The probe bench
arraycw runs the whole chain at a constant code (I = 14, Q = 8) with the I plus array's drain
current read through a zero-volt source, at eight and at four mirror units, and prints the quad
source's swing, the array's admittance at 2fLO and the stack margins. With the mixer and driver
as they were (quad gates at 0.92 VDD, design/ of commit ef3cb0a) `signoff sim signoff/elmtx.toml
arraycw --corner ss_hot` read a quad source between 0.363 and 0.481 V at eight units. The unit's Vdsat was 0.319 V, which
left 0.043 V at the dips.

We separated the causes with runs that change one thing each, all at ss_hot on that mixer:

| Run (arraycw, ss_hot) | Dip, 8 units | Margin at the dip | Output, 8 units | 4 to 8 units at the output | Array current ratio |
|---|---|---|---|---|---|
| as it was | 0.118 V | 0.043 V | -9.30 dBV | 4.22 dB | 1.972 |
| 1 pF more on each quad source (`--at cextra=1e-12`) | 0.036 V | 0.088 V | -8.58 dBV | 4.39 dB | 1.972 |
| LO source 3 dB larger (`--at loamp=0.9`) | 0.118 V | 0.049 V | -9.25 dBV | 4.24 dB | 1.972 |
| all load legs in, a third of the swing (`--at legs=1`) | 0.143 V | 0.061 V | -16.92 dBV | 4.84 dB | 1.978 |

- Output conductance. The array delivers 1.972 times its current from four to eight units, so its
  output conductance costs 0.12 dB of the doubling. Its in-phase conductance at 2fLO rises from
  0.16 mS at four units to 2.26 mS at eight, because the dips reach its Vdsat.
- Drain capacitance. The array looks like 150 to 160 fF at 2fLO. Adding capacitance does not
  steal converted current; 1 pF more on each quad source shrinks the dip to a third, raises the
  output by 0.7 dB and lifts the dip by 0.045 V. The array's own drain is too small to hold the node.
- Switch crossing. A larger LO moves the output by 0.05 dB and leaves the dip as it was. The dip
  is set by the gate bias less the switch's Vgs at half current, and it is what eats the array's
  headroom.
- The rest of the doubling shortfall comes after the array. The mixer output line grows 4.43 dB
  for 1.97 times the current, and 4.88 dB when the load legs cut the swing to a third, so the
  quads lose gain into their own large output swing. The first recorded attempt put this loss in
  the output array, but the array's measured current says otherwise.

We put a 1 pF cap_cmim (26 x 26 um) on each quad source and raised the quad gate bias from 0.92 to
0.95 VDD (XRBB 30 um). The arraycw run at ss_hot on the current design reads a quad source between 0.435
and 0.468 V and 0.116 V above Vdsat at this code, with the output 0.46 dB above the old mixer. The
bias step alone costs about 0.2 dB at ss_hot, because the quads then sit closer to triode at the
output trough. A further 1 pF on each source (`--at cextra=1e-12` on the current design) adds only
0.03 dB and 0.006 V, so 1 pF is where the return flattens.

The chain deck of commit 2fb3a5f, on the schematic core, printed the least vds - vdsat of a unit in
each of the four arrays over its window (array_margin_v), which is the top code of the tone.
`signoff sim signoff/elmtx.toml chain --corner CORNER` at that commit read:

| Corner | array_margin_v | arraycw at I = 14, 8 units |
|---|---|---|
| tt | 0.238 V | 0.255 V |
| ss_hot | 0.098 V | 0.116 V |
| ss_cold | 0.184 V | 0.203 V |
| ff_cold | 0.368 V | 0.383 V |

ss_hot is 2 mV under the plan's 0.1 V at the top code, and the other corners meet it. With the
array out of triode the chain's counter-IM3 at ss_hot is 54.3 dBc, where the first cut read
41.7 dBc in the sign-off run at 4.88 GHz.

## Gain span and step error short at the top of the table

First recorded attempt, 4.88 GHz LO.

The sign-off run read a span of 23.74 dB at tt and 22.96 dB at ss_hot, against 24 dB, and a
largest step error of 1.06 dB at tt and 1.35 dB at ff_cold, against 1 dB. The RL steps hold near
3 dB at one and two mirror units, but each doubling of the units gives 5.5, 5.2 and 4.8 dB at tt.
CW runs with ideal current sinks in place of the mirror outputs, made in decks that were not kept,
pointed at the output array, and a trial with wider units and lower filter resistance left the
doubling where it was. The array's drain capacitance and output conductance at the quad sources were
not separated. The second attempt separated them with a committed bench (arraycw) and found the
loss after the array. At ff_cold the legs' PMOS switches are
stronger, so the RL steps grow to 3.4 dB and the unit steps shrink to 1.7 dB. This is the first
recorded attempt. The next one should separate the array's drain capacitance from its output
conductance at the quad sources, and make the switch resistance a smaller part of each leg.

Second recorded attempt, 4.8 GHz LO, on the mixer with the quad-source capacitors. The RL steps
at one and two units still hold near 3 dB, but the two steps at the top, where the mixer output
swings most, come out at 1.8 to 2.4 dB (steps 8 and 9 below), so the first table's 3 dB top steps
could not hold. The top-step compression is in the quads' output
swing (previous note) and not in the array, so we kept the hardware and set the table to what it
does:

- The nominal steps follow the tt run, rounded to 0.5 dB: 3 dB for the RL steps, 2.5 dB for the
  lower unit doublings taken with an RL step, and 2 dB for the two steps at the top.
- A new lowest setting drops the driver tail to DT = 1 at one unit and RL = 3, a 3.5 dB step. The
  mixer line is 24 dB below full there, so the full-swing counter-IM3 limit of DT = 1 (Driver
  design runs, Counter-IM3) does not apply.
- The table has eleven settings and 27.5 dB in all (design/gaintable.csv).

`signoff sim signoff/elmtx.toml gain --corner CORNER` on the committed bench reads:

| Corner | Settings | Span | Smallest step | Largest step error |
|---|---|---|---|---|
| tt | 11 | 27.75 dB | 1.91 dB | 0.17 dB |
| ss_hot | 11 | 26.84 dB | 1.84 dB | 0.44 dB |
| ss_cold | 11 | 27.45 dB | 2.07 dB | 0.41 dB |
| ff_cold | 11 | 28.30 dB | 1.82 dB | 0.46 dB |

| Step | Settings | Nominal | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| 0 | DT 1 to 3, 1 unit, RL 3 | 3.5 | 3.60 | 3.34 | 3.42 | 3.69 |
| 1 | RL 3 to 2, 1 unit | 3 | 3.00 | 2.92 | 2.94 | 3.08 |
| 2 | RL 2 to 1, 1 unit | 3 | 3.07 | 2.88 | 2.93 | 3.26 |
| 3 | RL 1 to 0, 1 unit | 3 | 3.05 | 2.68 | 2.77 | 3.46 |
| 4 | 1 unit RL 0 to 2 units RL 1 | 2.5 | 2.58 | 2.89 | 2.83 | 2.19 |
| 5 | RL 1 to 0, 2 units | 3 | 3.02 | 2.66 | 2.74 | 3.43 |
| 6 | 2 units RL 0 to 4 units RL 1 | 2.5 | 2.46 | 2.73 | 2.70 | 2.08 |
| 7 | RL 1 to 0, 4 units | 3 | 2.90 | 2.56 | 2.64 | 3.28 |
| 8 | 4 units RL 0 to 8 units RL 1 | 2 | 2.17 | 2.36 | 2.41 | 1.82 |
| 9 | RL 1 to 0, 8 units | 2 | 1.91 | 1.84 | 2.07 | 2.01 |

Both rows are met at the four corners on the schematic. The largest errors are the RL steps at
one and two units at ff_cold (3.46 and 3.43 dB against 3), where the legs' PMOS switches are at
their strongest. At the crossings (`--corner ss_cold --at vdd=1.26` and `--corner ff_cold --at
temp=85 --at vdd=1.14`) the same bench reads spans of 27.55 and 27.66 dB, smallest steps of 1.95
and 1.80 dB and largest step errors of 0.32 and 0.36 dB. The passives were not crossed against the
transistors.

## Top gain step lost at fast transistors with high R and C

`make crossings` ran the gain bench at ff, -40 C, 1.26 V with the resistors and capacitors at their
high corner (Crossings). The top step, from RL = 1 to RL = 0 at eight mirror units, gave 0.08 dB
against its nominal 2 dB. At that setting the mixer's DC level falls to 0.80 V, the lowest of any
corner or crossing, because the high-R load carries the fast array's larger current. The quads then
reach triode at the output trough, and the extra load resistance of the last step turns into
compression instead of gain. The sign-off corners do not combine fast transistors with high R, so
the gain rows hold there. Not mended yet. A fix has to lower the DC drop of the top setting at that
crossing without costing output power at ss_hot, for example a base load that tracks the array
current, and needs its own runs.

## Chain timed out in CI

The first CI run after the core was drawn stopped the chain at every corner on its 30 min
time-out, so no chain row got a figure. The extracted core adds nodes and capacitance to the
chain, and with eight runs sharing the machine each chain took 36 to 47 min (2172 s at ss_hot to
2787 s at ff_cold in the next CI run). The gain bench, now eleven settings, also passed its 20 min
time-out. We set the chain to 60 min and the gain bench to 45 min. The next CI run of `bash
.ci/run` passed in 49.5 min. The chain itself was not shortened, so CI stays above the 30 min aim
(design review R11).

With the model bench's samples sharing the machine as well, the chain took 2542 s (ss_hot) to
3275 s (ff_cold) in the CI run of commit 8b22fa4, so ff_cold came within 5 min of its time-out.
The chain now has 90 min.
