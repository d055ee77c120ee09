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

All figures are from one sign-off run (`signoff run signoff/elmtx.toml`) on the schematic
netlists, with estimated wire loads, at tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold
(1.14 V, -40 C) and ff_cold (1.26 V, -40 C). None comes from an extracted layout or from the model
yet. Open rows are listed in signoff/pending.

| Row | Specification | Result | Corners | Status |
|---|---|---|---|---|
| Output power, top gain | at least -3 dBm | -2.91 dBm (ss_hot) to -0.09 dBm (ff_cold), -1.27 dBm at tt | all four | met on the schematic core |
| Counter-IM3 at fLO-3fBB | at least 35 dBc | 38.6 dBc (ff_cold) to 41.7 dBc (ss_hot) | all four | met on the schematic core |
| Wanted sideband above image | at least 28 dBc | 41.8 dBc (ff_cold) to 50.1 dBc (tt) | all four | met |
| Supply power | at most 24 mW | 22.64 mW | tt | met |
| Baseband DC error, 3 sigma | within 3% | -1.19% / +1.14% | tt, 30 samples | met |
| Divider I/Q phase error, 3 sigma | within 2 degrees | within 0.80 degrees | all four, 4.7 and 5.0 GHz, 16 samples | met |
| Divider start-up | at most 10 ns | 0.41 to 0.82 ns | all four | met |
| Gain settings | at least 9 | 10 | all four | met |
| Gain span | at least 24 dB | 22.96 dB (ss_hot) to 24.42 dB (ff_cold) | all four | open |
| Gain monotonic | smallest step at least 0 dB | 1.65 dB | all four | met |
| Gain step error | at most 1 dB | 0.90 dB (ss_cold) to 1.35 dB (ff_cold) | all four | open |
| Image rejection, 3 sigma | at least 28 dBc | not measured | | model not built |
| Model against transistors | within 1 dB | not measured | | model not built |
| LO leakage (stretch) | at least 27 dBc | not measured; 53.4 to 60.3 dBc with no mismatch in the chain | | model not built |
| O-QPSK EVM (stretch) | at most 10% | not measured | | model not built |
| Logic bench, reset, flow | | not measured | | logic not built |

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

design/gaintable.csv holds the ten settings, 3 dB apart and 27 dB in all. The 6 dB steps come from
the mirror array (1, 2, 4 or 8 units) and the 3 dB steps from the mixer's load legs (RL). The driver
tail stays at its top level (DT = 3). tools/gaintable.py writes bench/gain.spice from the table.

## Benches

Plain ngspice decks in bench/, run by `signoff`:

| Bench | What it runs |
|---|---|
| chain | whole chain, 4 MHz single-sideband tone from the joint I/Q code table at 32 MS/s, 100 ns settling, one coherent 250 ns window |
| gain | whole chain, constant code, each gain setting over a 24-period CW window |
| bbdc | two DACs, bbcore and the mixer at DC with complementary codes, mismatch samples |
| divphase | div2 with the mixer as load, I/Q phase error, mismatch samples |
| divstart | div2 from its operating point with the LO switched on |
| drvcw, drvtwotone, drvstack, bbline | design runs that no row reads (`make runs`) |

tools/codetable.py searches the joint code table (bench/codetable.csv) and writes its sources
(bench/codes.spice). tools/spectrum.py reads the waveform that the chain and bbline benches write
and prints the line levels.

## Set-up

The project needs the `signoff` sign-off tool, ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT,
GNU make and Python 3 with numpy and pytest. Only the last line of a `signoff run`, SIGNOFF PASS, is
signed off; SIGNOFF OPEN means that every failure is on the list in signoff/pending.

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the Python tests and `signoff run` on signoff/elmtx.toml. `make typ` runs the chain
at the typical corner, `make corners` the chain and gain benches at every corner, `make mc` the
mismatch benches, and `make runs` the design runs. The model, the drawn core and the datasheet are
not built yet (`make model`, `make core` and `make datasheet` say so and fail).
