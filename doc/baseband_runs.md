# Baseband runs

Each baseband path is one current mirror. The dac4 outputs flow into the mirror diodes, an
R1-C1-R2-C2 filter (rsil and cap_cmim) sits between each diode and its output gates, and the
output units are both the 3-bit gain array and the mixer transconductor. bbcore holds the four
mirrors. The bias block copies the 50 uA reference into the DAC source gate (VBP), so a DAC unit
carries 10 uA, and copies 1.07 times the reference (53.5 uA) into the divider and driver currents.

## Sizes

| Part | Size | Why |
|---|---|---|
| DAC unit, 25 a DAC (8+4+2+1 bit units, 5+5 standing) | PMOS 6u/3u, one instance each | 10 uA with Vdsat of 0.25 to 0.32 V |
| DAC switch pair | PMOS 1u per unit, 0.13u, well at the pair's source | 0.12 to 0.18 V drop at bit 3, no body effect |
| Standing-source switch | PMOS 5u, gate at VSS | same drain voltage as the bit units |
| Bit latch | static master-slave, rising CK, near-minimum logic | drivers pull down hard and up weakly, so each pair makes before it breaks |
| Mirror unit (diode and 8 outputs) | NMOS 34u/2.8u, 4 fingers, one instance each | 0.12 V of overdrive on the standing current at ss_cold |
| R1, R2 | rsil 2u x 143u, 500 ohm each | path -3 dB at 10.6 MHz at tt, 8.3 MHz at ss_hot |
| C1 | cap_cmim 14u x 14u, 0.29 pF | |
| C2 | cap_cmim 21.6u x 21.6u, 0.7 pF, beside about 6 pF of output gates | |
| Gate switch | NMOS 4u and PMOS 2u per unit, always on for the fixed unit | every unit sees the same gate resistance |
| Bias | NMOS 2u/2u fingers of 10 uA, DAC source gate 10u/2u in 5 fingers (50 uA), VBP diode of five 6u/3u fingers, PMOS copies of 1.07 (53.5 uA) | |

The filter loses 0.34 to 0.90 dB at 4 MHz (table below), less than the 1 to 4.4 dB assumed in
the design review of the elmtx plan (R12).

## Operating point

The operating point and filter tables below were measured before the last bias change, with a
9 uA DAC unit behind a bench reference of 50 uA and 200 kOhm, which gave 9.4 to 10.3 uA a unit.
The final design runs 10 uA a unit from a 50 uA reference behind 1 MOhm (about 10.15 uA at tt), so
the top-code currents are now about 4% higher at tt than in these tables. They were not repeated.

One-off runs of a scratch deck under /tmp, not committed. It is the bbdc circuit (bias with the
bench reference of 50 uA and 200 kOhm, two DACs, bbcore at the top gain setting, the mixer cell
as load with its LO at rest) with I and Q both at code 15, loaded by one clock edge and read after
500 ns. Zero-volt sources between each DAC output and its diode read the diode currents. The kit
corner libraries are those of the signoff run decks, and the cells are the netlist written by the
bbline runs below.

| Corner | IREF (uA) | Divider and driver bias (uA) | DAC unit (uA) | I minus diode (uA) | I plus diode (uA) | I plus output (mA) |
|---|---|---|---|---|---|---|
| tt | 53.6 | 52.7 | 9.79 | 48.9 | 195.6 | 1.534 |
| ss_hot | 53.1 | 50.1 | 9.35 | 46.7 | 186.6 | 1.425 |
| ss_cold | 53.1 | 50.3 | 9.38 | 46.9 | 187.4 | 1.417 |
| ff_cold | 54.1 | 55.6 | 10.30 | 51.5 | 206.0 | 1.650 |

| Corner | Diode overdrive, I minus (V) | Diode, I minus / I plus (V) | Quad source (V) | Output unit Vdsat (V) | vds - Vdsat (V) | DAC bit-3 unit vsd - Vdsat (V) | Bit-3 switch drop (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.149 | 0.343 / 0.502 | 0.398 | 0.271 | 0.127 | 0.280 | 0.124 |
| ss_hot | 0.174 | 0.361 / 0.549 | 0.328 | 0.318 | 0.009 | 0.145 | 0.121 |
| ss_cold | 0.122 | 0.395 / 0.523 | 0.287 | 0.218 | 0.069 | 0.189 | 0.178 |
| ff_cold | 0.126 | 0.327 / 0.456 | 0.463 | 0.222 | 0.241 | 0.416 | 0.131 |

The DAC unit is 4 to 14% above its nominal 9 uA, mostly because the 200 kOhm of the bench
reference puts 53 to 54 uA into IREF. The diode holds more than 0.1 V of overdrive at every
corner. At the highest code the output units keep 0.069 V above Vdsat at ss_cold and only
0.009 V at ss_hot, so both corners fail the 0.1 V rule and the units sit at the edge of triode at
ss_hot. The quad sources sit at their crossing level here because the LO is at rest.

## Output array under the switching LO

The table above has the LO at rest, where the quad sources sit at their crossing level. With the
LO running the sources dip at every crossing, and the mixer now holds them with 1 pF on each source
and a quad gate bias of 0.95 VDD (Mixer and chain design failures, Quad sources dipping at the LO
crossings). The probe bench arraycw runs the whole chain at a constant code (I = 14, Q = 8) at
eight and four units; the chain prints the least vds - vdsat of a unit in each array over its
window (array_margin_v), at the tone's top code.

| Corner | Quad source, I plus, 8 units (arraycw) | Unit Vdsat | vds - Vdsat at the dip (arraycw) | array_margin_v (chain) | Array current, 8 over 4 units |
|---|---|---|---|---|---|
| tt | 0.526 to 0.566 V | 0.270 V | 0.255 V | 0.238 V | 1.969 |
| ss_hot | 0.435 to 0.468 V | 0.319 V | 0.116 V | 0.098 V | 1.969 |
| ss_cold | 0.420 to 0.460 V | 0.217 V | 0.203 V | 0.184 V | 1.964 |
| ff_cold | 0.604 to 0.648 V | 0.220 V | 0.383 V | 0.368 V | 1.968 |

Commands: `signoff sim signoff/elmtx.toml arraycw --corner CORNER` and `signoff sim
signoff/elmtx.toml chain --corner CORNER`. The array is 2 mV short of the 0.1 V rule at ss_hot in
the chain and meets it elsewhere.

## Filter

One-off AC runs of a scratch deck under /tmp, not committed, with the same corner libraries and
cells as above. bbcore runs at the top gain setting with 112.5 uA in every diode (12.5 units of
9 uA, mid-scale), AC on the I plus and Q plus inputs, and the mixer cell as load with its LO at
rest. Loss and phase are at 4 MHz against 10 kHz. The 28 MHz column is the attenuation of the
first DAC image relative to the tone.

| Corner | Current gain at 10 kHz | Loss at 4 MHz (dB) | Phase at 4 MHz (deg) | -3 dB (MHz) | 28 MHz below 4 MHz (dB) |
|---|---|---|---|---|---|
| tt | 7.64 | 0.57 | -21.6 | 10.6 | 8.4 |
| ss_hot | 7.49 | 0.90 | -27.0 | 8.3 | 10.0 |
| ss_cold | 7.41 | 0.48 | -20.0 | 11.7 | 7.8 |
| ff_cold | 7.79 | 0.34 | -16.6 | 14.1 | 6.6 |

The current gain is under 8 because the quad source voltage falls as the current rises, and the
output units lose current with their drain voltage this close to Vdsat. The I and Q paths match
exactly here, because this deck has no mismatch.

## DC error (bbdc)

`signoff sim signoff/elmtx.toml bbdc --corner CORNER` with 30 mismatch samples from the row's
fixed seeds. The codes are 14 then 1 on I and 1 then 14 on Q, each settled for about 300 ns with
the clock stopped. The row figure is the larger-magnitude path with its sign, judged as mean and
3 sigma against plus and minus 3%.

The bench refers the offset to the full-scale tone current, 1.2 mA (15 x 10 uA x 8). In the
sign-off run on the final design (`signoff run signoff/elmtx.toml`, tt, 30 samples) the row read
-1.19% and +1.14% at mean minus and plus 3 sigma, against plus and minus 3%.

## -3fBB line (bbline)

`signoff sim signoff/elmtx.toml bbline --corner CORNER --out build/signoff/rec.bbline.CORNER` on the
final design. Two DACs run the joint code table (I 13 12 5 2 1 3 10 14, Q 8 14 15 10 6 2 0 5,
from the generated bench sources) at 32 MS/s into bbcore at the top gain setting, loaded by the
mixer cell with its LO at rest. The spectrum script reads the last coherent 250 ns window of the
I+jQ transconductor current, 100 ns after the start. With ideal samples the table gives a
6.96-code tone, -51.5 dBc at -3fBB and -47.2 dBc of image.

| Corner | Tone (uA, differential peak) | Counter-IM3 (dBc below) | Image (dBc below) | DC (dBc below) |
|---|---|---|---|---|
| tt | 987.8 | 54.3 | 46.2 | 66.6 |
| ss_hot | 888.0 | 43.8 | 44.0 | 51.7 |
| ss_cold | 925.6 | 48.6 | 45.8 | 72.9 |
| ff_cold | 1082.0 | 53.6 | 46.2 | 72.4 |

The hold and the filter treat +4 MHz and -4 MHz alike, so the image stays near the table's own
-47.2 dBc at every corner.

ss_hot is the worst corner. Its DC line (51.7 dBc, against 67 to 73 dBc elsewhere) shows that
start-up transient is still in the window. A one-off run of the ss_hot bbline deck on the 9 uA
design, with three table periods in the sources and 600 ns of run (350 ns of settling before the
window), read 47.4 dBc at -3fBB, 46.0 dBc of image and 72.4 dBc of DC, so the transient costs
about 2.5 dB there. The rest of the shortfall against tt was not separated. The likely cause is
the output units' thin headroom at the top code.

## Not run

- The LO was at rest in every run of this note except arraycw and the chain.
- bbline was not run with mismatch, and not at the supply and temperature crossings.
- bbdc was not run here. The I/Q phase and gain spread of the mirrors under mismatch were not
  repeated on the current design.
- The gain steps were not checked here. The gain bench covers them at every corner.
- The operating-point, AC and 600 ns runs are one-off decks outside the repository and are not
  repeatable from it.
