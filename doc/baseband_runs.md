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

bbop is the bbdc circuit (bias with the bench reference of 50 uA behind 1 MOhm, two DACs, bbcore at
the top gain setting, the mixer cell as load with its LO at rest) with I and Q both at code 15,
loaded by one clock edge and read between 350 and 400 ns. Zero-volt sources read the current into
the I diodes and into the I plus quad. It reads device parameters, so it runs on the schematic
core: `signoff sim signoff/elmtx.toml bbop --corner CORNER --schematic`.

| Corner | I plus diode (uA) | I minus diode (uA) | I plus output (mA) | Quad source (V) | Diode, minus / plus (V) | Diode overdrive at the lowest current (V) |
|---|---|---|---|---|---|---|
| tt | 203.5 | 50.9 | 1.603 | 0.425 | 0.347 / 0.508 | 0.175 |
| ss_hot | 195.2 | 48.9 | 1.502 | 0.352 | 0.366 / 0.557 | 0.206 |
| ss_cold | 194.7 | 48.7 | 1.484 | 0.313 | 0.398 / 0.527 | 0.140 |
| ff_cold | 213.0 | 53.3 | 1.716 | 0.494 | 0.330 / 0.460 | 0.142 |

| Corner | Output unit Vdsat (V) | Output unit vds - Vdsat (V) | DAC bit-3 unit vsd - Vdsat (V) | Bit-3 switch drop (V) |
|---|---|---|---|---|
| tt | 0.275 | 0.150 | 0.270 | 0.123 |
| ss_hot | 0.324 | 0.028 | 0.132 | 0.120 |
| ss_cold | 0.221 | 0.092 | 0.181 | 0.178 |
| ff_cold | 0.224 | 0.270 | 0.408 | 0.130 |

The diode keeps more than 0.1 V of overdrive at its lowest current at every corner. With the LO at
rest both switches of each pair conduct half the current at the gate bias, which is the crossing
state of a running LO held for good, so the quad source here is lower than anywhere in a switching
cycle. The output units have their least margin in this state (0.028 V at ss_hot). With the LO
running the source only dips towards it at each crossing, and the 1 pF on each source holds the
dip short (next section).

## Output array under the switching LO

The bbop tables have the LO at rest, where the quad sources sit at their crossing level. With the
LO running the sources dip at every crossing, and the mixer now holds them with 1 pF on each source
and a quad gate bias of 0.95 VDD (Mixer and chain design failures, Quad sources dipping at the LO
crossings). The probe bench arraycw runs the whole chain at a constant code (I = 14, Q = 8) at
eight and four units. The chain deck of commit 2fb3a5f, run on the schematic core, printed the
least vds - vdsat of a unit in each array over its window (array_margin_v), at the tone's top
code. The chain now simulates the extracted core, whose devices cannot be probed, so it prints the
lowest quad source voltage instead (quad_source_min_v).

| Corner | Quad source, I plus, 8 units (arraycw) | Unit Vdsat | vds - Vdsat at the dip (arraycw) | array_margin_v (chain) | Array current, 8 over 4 units |
|---|---|---|---|---|---|
| tt | 0.526 to 0.566 V | 0.270 V | 0.255 V | 0.238 V | 1.969 |
| ss_hot | 0.435 to 0.468 V | 0.319 V | 0.116 V | 0.098 V | 1.969 |
| ss_cold | 0.420 to 0.460 V | 0.217 V | 0.203 V | 0.184 V | 1.964 |
| ff_cold | 0.604 to 0.648 V | 0.220 V | 0.383 V | 0.368 V | 1.968 |

Commands: `signoff sim signoff/elmtx.toml arraycw --corner CORNER --schematic`, and `signoff sim
signoff/elmtx.toml chain --corner CORNER` at commit 2fb3a5f, before the core was drawn. The array
is 2 mV short of the 0.1 V rule at ss_hot in the chain and meets it elsewhere.

## Filter

bbac runs bbcore at the top gain setting with 125 uA in every diode (mid-scale), fed by bench
current sources behind 1 MOhm in place of the DACs, with AC on the I plus and Q plus inputs and the
mixer cell as load with its LO at rest. Loss and phase are at 4 MHz against 10 kHz. The 28 MHz
column is the attenuation of the first DAC image relative to the tone. The core is the extracted
layout: `signoff sim signoff/elmtx.toml bbac --corner CORNER`.

| Corner | Current gain at 10 kHz | Loss at 4 MHz (dB) | Phase at 4 MHz (deg) | -3 dB (MHz) | 28 MHz below 4 MHz (dB) | Q against I at 4 MHz |
|---|---|---|---|---|---|---|
| tt | 7.64 | 0.63 | -22.6 | 10.2 | 8.7 | +0.028%, +0.034 deg |
| ss_hot | 7.49 | 1.00 | -28.4 | 7.9 | 10.4 | +0.044%, +0.041 deg |
| ss_cold | 7.43 | 0.54 | -21.2 | 11.0 | 8.2 | +0.025%, +0.034 deg |
| ff_cold | 7.80 | 0.37 | -17.3 | 13.5 | 6.9 | +0.016%, +0.026 deg |

The current gain is under 8 because the quad source voltage falls as the current rises, and the
output units lose current with their drain voltage. The schematic core gave 10.9 MHz at tt
(`--schematic`), so the drawn gate buses lower the corner by about 7%. The last column has no
mismatch in it. It is the layout's own I/Q difference, which comes from the Q inputs' longer
wiring. With 30 mismatch samples (`make mc`) the I/Q phase at 4 MHz has a sigma of 0.017 degrees
at tt, against the plan's 0.3 degrees for filter pole mismatch.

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
start-up transient is still in the window. The rest of the shortfall against tt was not separated.

## Not run

- The LO was at rest in every run of this note except arraycw and the chain.
- bbline was not run with mismatch, and not at the supply and temperature crossings.
- The mismatch runs (bbdc, iqgain, bbac with samples) are in Mismatch runs.
- The gain steps were not checked here. The gain bench covers them at every corner.

