# elmtx

elmtx is a 2.4 GHz direct-conversion transmit chain for an IEEE 802.15.4 radio, built as hard IP on
IHP SG13G2 sg13_lv devices at 1.2 V. Each baseband path is a single current mirror: the 4-bit DAC
current flows into the mirror's diode, a second-order RC filter (rsil and cap_cmim) sits between the
diode and the output devices, and the output devices are at once the switched-width gain array and
the mixer's transconductor. The baseband therefore has one V-I conversion, at the mixer. The
technique follows "A 2.4-GHz Low-Power Direct-Conversion Transmitter Based on Current-Mode
Operation" (Choi, Lee, Choi, Park, Nam; Journal of the Institute of Electronics Engineers of Korea,
2011), section II.2.

```
 DI[3:0] -> dac4 (I) --+                             +-- LOIP/LOIN --+
 DQ[3:0] -> dac4 (Q) --+-> bbcore --> OIP..OQN --> mixer --> MOP/MON --> driver --> RFP/RFN --> balun --> 100 ohm
 CK 32 MHz -> latches  |   (4 mirrors: diode,     |  (I/Q quads,           (cascode, L at Q = 10)
 MW[2:0] --------------+    RC filter, 3-bit       |   shared switched load)  DT[1:0]
                            array)          RL[1:0]
 IREF -> bias -> all blocks        LOP/LON 4.8 GHz -> div2 -> LOQP/LOQN --+
```

## Results

The transistor figures come from the sign-off runs (`signoff run signoff/elmtx.toml` and
`signoff run signoff/bbcore.toml`) at tt (1.2 V,
27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -40 C) and ff_cold (1.26 V, -40 C). bbcore is the
extracted layout in every elmtx bench; the other blocks are schematics with estimated wire loads.
The drawn core has its own sign-off (`signoff run signoff/bbcore.toml`) at tt, ss_hot and ff_cold.
Open rows and items are listed in signoff/pending, and CI prints that list.

Figures from the sign-off run of `bash .ci/run` in a fresh clone. signoff labels every elmtx row
"on the schematic" because bias, dac4, div2, mixer and driver are schematics; bbcore is the
extracted layout in each of those runs.

| Row | Specification | Result | Corners | Source |
|---|---|---|---|---|
| Output power, top gain | at least -3 dBm | -2.37 dBm (ss_hot), -0.81 (tt), -0.22 (ss_cold), 0.19 (ff_cold) | all four | extracted core |
| Counter-IM3 at fLO-3fBB | at least 35 dBc | 47.8 dBc (ff_cold), 48.5 (ss_cold), 51.5 (tt), 53.6 (ss_hot) | all four | extracted core |
| Wanted sideband above image | at least 28 dBc | 40.9 dBc (ff_cold) to 48.8 dBc (tt) | all four | extracted core |
| Supply power | at most 24 mW | 22.65 mW | tt | extracted core |
| Baseband DC error, 3 sigma | within 3% | -1.62% / +1.51% | tt, 30 samples | extracted core |
| Baseband DC error, drawn core alone, 3 sigma | within 3% | within -2.09% / +1.94% (ff_cold worst) | tt, ss_hot, ff_cold, 30 samples | extracted core (bbcore sign-off) |
| Divider I/Q phase error, 3 sigma | within 2 degrees | within 0.81 degrees (ff_cold, 4.7 GHz) | all four, 4.7 and 5.0 GHz, 16 samples | schematic |
| Divider start-up | at most 10 ns | 0.42 to 0.83 ns | all four | schematic |
| Gain settings | at least 9 | 11 | all four | extracted core |
| Gain span | at least 24 dB | 26.84 dB (ss_hot) to 28.31 dB (ff_cold) | all four | extracted core |
| Gain monotonic | smallest step at least 0 dB | 1.83 dB | all four | extracted core |
| Gain step error | at most 1 dB | 0.17 dB (tt) to 0.47 dB (ff_cold) | all four | extracted core |
| Image rejection, 3 sigma | at least 28 dBc | not measured | | model not built |
| Model against transistors | within 1 dB | not measured | | model not built |
| LO leakage (stretch) | at least 27 dBc | not measured; the chain's LO line is 48.3 to 67.5 dBc below the wanted line with no mismatch | | model not built |
| O-QPSK EVM (stretch) | at most 10% | not measured | | model not built |
| Logic bench, reset, flow | | not measured | | logic not built |

Output power holds at every corner, but with 0.63 dB to spare at ss_hot, short of the 1 dB we aim
for. The gain table's top step fails at one crossing outside the sign-off corners (fast
transistors with high R and C, doc/crossings.md), and the driver's cascode leaves saturation at
the output trough (Driver design runs). Both are listed in signoff/pending.

## Layout

![bbcore layout](doc/bbcore_layout.png)

bbcore is drawn by layout/bbcore.tcl in Magic from the PDK's device generators (`make core`, which
draws it and runs its sign-off; `make png` renders the picture). Its four mirrors' diodes and
output units share one common-centroid array. The floorplan, the centroid argument and the checks
are in doc/core_layout.md.

## Blocks

| Block | File | Ports |
|---|---|---|
| dac4 | design/dac4.spice | VDD VSS CK D3 D2 D1 D0 VBP OUTP OUTN |
| mirror | design/mirror.spice | VDD VSS IN OUT G2 G1 G0 |
| bbcore | design/bbcore.spice | VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN MW2 MW1 MW0 |
| mixer | design/mixer.spice | VDD VSS OIP OIN OQP OQN LOIP LOIN LOQP LOQN RL1 RL0 MOP MON |
| div2 | design/div2.spice | VDD VSS LOP LON IBDIV LOIP LOIN LOQP LOQN |
| driver | design/driver.spice | VDD VSS MOP MON IBDRV DT1 DT0 RFP RFN |
| bias | design/bias.spice | VDD VSS IREF VBP IBDIV IBDRV |
| elmtx | design/elmtx.spice | VDD VSS IREF CK DI3..DI0 DQ3..DQ0 LOP LON MW2..MW0 RL1 RL0 DT1 DT0 RFP RFN |

The bench supplies a 50 uA reference into IREF. The driver's load inductors are lumped L with series
R for a Q of 10, because the PDK has no inductor model; every other element inside the IP is a kit
device. The balun (bench/balun.spice) is a lumped lattice with Q = 10 inductors and is part of the
benches, not of the IP.

## Gain table

design/gaintable.csv holds eleven settings over 27.5 dB. The unit steps come from the mirror array
(1, 2, 4 or 8 units), the load steps from the mixer's load legs (RL), and the lowest step from the
driver tail (DT = 1 at setting 0, DT = 3 elsewhere). The nominal steps are those of the design at
tt rounded to 0.5 dB: 3 dB for the load steps, 2.5 dB for the lower unit doublings taken with a
load step, 3.5 dB for the tail step and 2 dB for the two top steps, where the quads' output swing
compresses the gain. tools/gaintable.py writes bench/gain.spice from the table.

## Benches

Plain ngspice decks in bench/, run by `signoff`. The LO is a 4.8 GHz sine through 50 ohm on each
side, and every bench with div2 starts it with a 2 uA, 200 ps kick into one master output.

| Bench | What it runs | Where |
|---|---|---|
| chain | whole chain, 4 MHz single-sideband tone from the joint I/Q code table at 32 MS/s, 100 ns settling, one coherent 250 ns window | sign-off |
| gain | whole chain, constant code, each gain setting over a short CW window | sign-off |
| bbdc | two DACs, bbcore and the mixer at DC with complementary codes, mismatch samples | sign-off (both configurations) |
| divphase | div2 with the mixer as load, I/Q phase error, mismatch samples | sign-off |
| divstart | div2 from its operating point with the LO switched on | sign-off |
| iqgain, mixmc, bbac | I/Q gain at the transconductors; LO feedthrough and I/Q gain and phase at the mixer output; baseband small-signal response | `make mc` |
| bbop, arraycw | baseband operating point; output array and quad source under a CW carrier (schematic core) | `make runs` |
| drvcw, drvtwotone, drvstack, drvin, balunac, bbline | driver power and band, counter-IM3, stack headroom, input admittance; balun alone; baseband -3fBB line | `make runs` |

bench/crossings.toml adds four crossings of the supply, temperature and passive corners to the
sign-off corners, and `make crossings` runs each block's shortest bench there (doc/crossings.md).
tools/codetable.py searches the joint code table (bench/codetable.csv) and writes its sources
(bench/codes.spice). tools/spectrum.py reads the waveform that the chain and bbline benches write
and prints the line levels.

## Set-up

The project needs the `signoff` sign-off tool, ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT,
Magic and KLayout, GNU make and Python 3 with numpy and pytest. Only the last line of a
`signoff run`, SIGNOFF PASS, is signed off; SIGNOFF OPEN means that every failure is on the list in
signoff/pending.

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the Python tests, draws the core and runs `signoff run` on signoff/elmtx.toml
and signoff/bbcore.toml. `make typ` runs the chain at the typical corner, `make corners` the chain
and gain benches at every corner, `make mc` the mismatch benches, `make runs` the design runs,
`make crossings` the crossings and `make core` the drawn core's sign-off. The model and the
datasheet are not built yet (`make model` and `make datasheet` say so and fail).
