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
 TI/TQ -> trimdac (I, Q) -> IIP..IQN      MOP/MON -> comparator -> CMP      EN, LOEN, TRIM, HIP..HQN
```

A start-up trim takes out the LO leakage that the DAC and mirror offsets leave. On EN the logic
(lotrim, beside the IP) stops the LO, holds the quads in static commutation, chops the tested path
between two states and runs a six-decision search for each path's trim DAC code on the trim
comparator's output. EN low puts the IP in standby.

## Results

<!-- results: written by make datasheet (tools/datasheet.py) from the last sign-off run; edit the generator, not this table -->

| Parameter | Limit | Least | Typical (tt) | Greatest | Unit | Status | Source |
|---|---|---|---|---|---|---|---|
| LO leakage below the wanted line at 3 sigma after the start-up trim, top gain setting (model) | at least 33 | 30.47 | 40.39 to 67.93 | 76.73 | dBc | missed | model |
| Self-checking trim search bench against its model and a behavioural comparator, failed checks | at most 0 | 0 | 0 | 0 |  | met | schematic |
| Trim logic outputs unknown after reset in Icarus | at most 0 | 0 | 0 | 0 |  | met | schematic |
| Trim DAC LSB at the mirror input, full span over 63 levels | 0.3 to 0.5 | 0.3862 | 0.4087 to 0.4196 | 0.4533 | uA | met | extracted layout |
| Trim DAC range, the smaller of the two full-scale ends | at least 11 | 12.17 | 12.87 to 13.22 | 14.28 | uA | met | extracted layout |
| Smallest step between adjacent trim levels (monotonic trim DAC) | at least 0 | 0.3762 | 0.4001 to 0.4151 | 0.4478 | uA | met | extracted layout |
| Trim DAC noise at full trim against the baseband's own, power ratio, 1 kHz to 4 MHz (.noise estimate) | at most 0.1 | 0.06778 | 0.06997 | 0.07665 |  | met | extracted layout |
| Trim comparator residual, input-referred chop difference at which CMP flips, 3 sigma with mismatch and a noise estimate | -0.25 to 0.25 | -0.1558 | -0.1127 to 0.14 | 0.1789 | mV | met | schematic |
| Loss at the mixer output at 2.44 GHz from the trim comparator in normal operation | at most 0.1 | 0.05279 | 0.05742 | 0.0665 | dB | met | schematic |
| Baseband differential DC error after the start-up trim, share of full-scale tone current, the larger path | -0.2 to 0.2 | -0.1243 | -0.1243 to 0.1199 | 0.1199 | % | met | extracted layout |
| One decision pair with the LO stopped: sampled chop difference against the states' means, in trim LSB | -0.25 to 0.25 | 0.001803 |  | 0.004275 | LSB | met | extracted layout |
| One decision pair with the LO stopped: comparator decisions against the sign of the states' means | at most 0 | 0 |  | 0 |  | met | extracted layout |
| Supply current with EN low, from a transient with the clock running | at most 1 | 0.1116 | 0.1116 | 0.1116 | uA | met | extracted layout |
| Supply current with EN low at ff, 85 C, 1.26 V with low R and C, from a transient | at most 10 | 4.797 |  | 4.797 | uA | met | extracted layout |
| Wanted sideband above image, whole chain, typical corner | at least 28 | 47.83 | 47.83 | 47.83 | dBc | met | extracted layout |
| Wanted sideband above image, whole chain, every corner | at least 28 | 40.84 | 47.83 | 48.54 | dBc | met | extracted layout |
| Output power at the top gain setting, into 100 ohm after the balun | at least -3 | -2.372 | -0.8335 | 0.1588 | dBm | met | extracted layout |
| Counter-IM3 at fLO-3fBB below the wanted line, top gain setting | at least 35 | 47.26 | 52.52 | 55.63 | dBc | met | extracted layout |
| Image rejection at 3 sigma, model from transistor mismatch benches | at least 28 | 30.04 | 32.31 to 71.1 | 71.1 | dBc | met | model |
| Baseband differential DC error at the transconductor output, share of full-scale tone current, 3 sigma, before trim | -3 to 3 | -1.768 | -1.418 to 1.362 | 1.646 | % | met | extracted layout |
| Divider I/Q phase error, 3 sigma, 4.7 and 5.0 GHz input | -2 to 2 | -1.038 | -0.8987 to 0.7029 | 0.8976 | deg | met | schematic |
| Settings in the gain table | at least 9 | 11 | 11 | 11 |  | met | extracted layout |
| Gain table span, lowest to highest setting | at least 24 | 26.78 | 27.72 | 28.31 | dB | met | extracted layout |
| Smallest step between adjacent settings (monotonic gain) | at least 0 | 1.83 | 1.913 | 2.128 | dB | met | extracted layout |
| Largest step error against the gain table's nominal step | at most 1 | 0.2167 | 0.2167 | 0.4829 | dB | met | extracted layout |
| Supply power at the top gain setting during the tone | at most 24 | 22.79 | 22.79 | 22.79 | mW | met | extracted layout |
| Divider start-up from the operating point to full quadrature swing | at most 10 | 0.416 | 0.832 | 0.832 | ns | met | schematic |
| Model against transistors, output power of the tone through the baseband filter at the top gain setting | -1 to 1 | -0.5588 | -0.3196 | -0.1329 | dB | met | model |
| LO leakage below the wanted line at 3 sigma, before trim (model) | at least 27 | 23.97 | 25.11 to 64.2 | 64.2 | dBc | missed (stretch) | model |
| O-QPSK EVM at the worst corner (model) | at most 10 | 5.429 | 5.688 | 5.974 | % | met (stretch) | model |
| Self-checking gain-control bench against its model, failed checks | at most 0 | 0 | 0 | 0 |  | met | RTL |
| Outputs unknown after reset in Icarus | at most 0 | 0 | 0 | 0 |  | met | RTL |
| Worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 | 18.35 | 18.35 | 18.35 | ns | met | routed layout |
| Worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 | 0.1137 | 0.1137 | 0.1137 | ns | met | routed layout |
| Routing and antenna violations after detailed routing | at most 0 | 0 | 0 | 0 |  | met | routed layout |
| Baseband differential DC error at the transconductor output, share of full-scale tone current, 3 sigma, before trim, on the extracted core | -3 to 3 | -1.768 | -1.418 to 1.362 | 1.646 | % | met | extracted layout |

<!-- end of results -->

The table is written by `make datasheet` from the last runs of `signoff run signoff/elmtx.toml` and
`signoff run signoff/bbcore.toml`, and doc/datasheet.md holds the same table with the run, the
corners, the gain table at each corner, the mismatch samples and the area. The elmtx rows run at
tt, ss_hot, ss_hot_bcs, ss_cold and ff_cold, and the drawn core's own row at tt, ss_hot, ss_cold and
ff_cold. bbcore is
the extracted layout in every elmtx bench that holds it, and the other blocks are schematics with
estimated wire loads. For that reason signoff labels every elmtx row "on the schematic", and the
Source column says which netlist each figure comes from.

Output power holds at every sign-off corner with at least 0.63 dB of margin, but with less than
the 1 dB that we aim for at ss_hot and ss_hot_bcs. It misses -3 dBm at a crossing outside the
sign-off corners, fast transistors at 85 C and 1.14 V with high R and C, and has almost no margin
there with typical R and C (doc/crossings.md). The start-up trim takes the model's LO leakage at
the top setting from 24.0 to 31.1 dBc before trim to 30.5 to 40.5 dBc after it, at 3 sigma. The row after
trim misses its 33 dBc at ss_hot, although every sample there lies at 46.9 dBc or above, because
the row's statistic is pulled down by its two best samples. At one array unit (settings 0 to 4) the
trim gains little, and the datasheet gives the figures by width. With the logic in the loop
(`make cosim`) the trim ends 2 to 3 LSB away from the search deck's codes, and the wake takes
7.6 us. The gain table's top step fails at one crossing outside the sign-off corners (fast
transistors with high R and C, doc/crossings.md), and the driver's cascode leaves saturation at the
output trough (Driver design runs). These and every other open item are listed in signoff/pending,
and CI prints that list.

## Set-up

```
make typ
make check
```

`make typ` runs the main job, the whole chain at tt. `make check` runs the Python tests, draws and
extracts the core and runs the whole sign-off, `signoff run` on signoff/elmtx.toml and
signoff/bbcore.toml side by side. `bash .ci/run` in a fresh clone with an empty HOME (commit
1872835) took 44.5 minutes of wall time and 240 CPU minutes on 8 cores, over the aim of 30 minutes
and the budget of 180 CPU minutes (doc/ci_time.md, listed in signoff/pending). Both targets first install the Python
packages of requirements.txt (`make deps`). The rest must already be on
the machine:

- the `signoff` sign-off tool, which the project needs for every check
- ngspice 45, with the IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk)
- Magic and KLayout, which draw and check the core
- GNU make and Python 3.11 or later with pip (requirements.txt: numpy, scipy, scikit-rf,
  matplotlib and pytest)
- for the gain-control logic: Icarus Verilog, Yosys, OpenROAD with OpenSTA, and
  OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow)

Only the last line of a `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every
failure is on the list in signoff/pending.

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
| mixer | design/mixer.spice | VDD VSS OIP OIN OQP OQN LOIP LOIN LOQP LOQN RL1 RL0 EN TRIM HIP HIN HQP HQN MOP MON |
| div2 | design/div2.spice | VDD VSS LOP LON IBDIV EN LOIP LOIN LOQP LOQN |
| driver | design/driver.spice | VDD VSS MOP MON IBDRV DT1 DT0 EN RFP RFN |
| bias | design/bias.spice | VDD VSS IREF EN LOEN VBP IBDIV IBDRV |
| trimdac | design/trimdac.spice | VDD VSS VBP EN T5 T4 T3 T2 T1 T0 OUTP OUTN |
| comparator | design/comparator.spice | VDD VSS VBP MOP MON EN AZ LATCH OUT |
| ckgate | design/ckgate.spice | VDD VSS CK EN CKG |
| elmtx | design/elmtx.spice | VDD VSS IREF CK DI3..DI0 DQ3..DQ0 LOP LON MW2..MW0 RL1 RL0 DT1 DT0 RFP RFN EN LOEN TRIM HIP HIN HQP HQN AZ LATCH TI5..TI0 TQ5..TQ0 CMP |

The trim and standby pins of elmtx are driven and read by lotrim in the logic top elmtx_ctl
(rtl/elmtx_ctl.sv, with txctl), whose own pins are in doc/lotrim.md.

| Pin | Direction | Function |
|---|---|---|
| EN | input | 1 to operate, 0 for standby: CK stopped inside, IREF path open, VBP at VDD, mirror inputs, tails and quad bias at VSS |
| LOEN | input | 1 runs the divider and the driver; low through the trim and in standby |
| TRIM | input | trim mode: the quad gate bias nodes follow HIP..HQN and the trim comparator is on |
| HIP, HIN, HQP, HQN | input | quad gate bias in trim mode, 1 for VDD, 0 for VSS |
| AZ, LATCH | input | trim comparator zeroing (chop state A) and decision (rising edge, end of state B) |
| TI5..TI0, TQ5..TQ0 | input | trim codes: sign (1 for the N side) and magnitude m, levels of (m + 1/2) LSB of about 0.4 uA |
| CMP | output | trim comparator, 1 when the tested path is short of current on its P side |
| DONE | output of elmtx_ctl | the trim has ended and the LO runs, about 8 us after EN rises |

The bench supplies a 50 uA reference into IREF. The bias block copies it into the DACs, and
sets the divider's current and half of the driver's from the reference diode's VGS across a replica
rppd, so the divider's swing and the output power hold when the PDK's rppd is low. The driver's load inductors are lumped L with series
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
| trimdac, trimnoise | trim DAC LSB, range and monotonicity at DC with mismatch; its noise against the baseband's (.noise estimate) | sign-off |
| comparator, cmpload | trim comparator residual with mismatch and a noise estimate; its load on MOP and MON in operation | sign-off |
| trimsearch | the whole IP in trim mode: the search on operating points, one mismatch sample a run, residual DC error after trim | sign-off |
| trimpair | two decisions as a transient with the LO stopped: chop, codes and comparator at its sampling instants | sign-off (ss_hot, ff_cold) |
| standby | supply current with EN low from a transient, CK running | sign-off (tt; ff at 85 C) |
| cosim | one whole trim with lotrim in d_cosim (Icarus) and the wake time to the output within 0.5 dB | `make cosim` |

The model bench is a command, `python3 -m model`. It runs the decks of model/decks through the
netlists that signoff gives it (the DACs, bbcore with its mirrors, the divider, the mixer and the
driver) and feeds what they print to the Python error-and-noise model in model/ (doc/model.md).
Each mismatch sample runs the core, filter and mixer decks as separate ngspice processes. The
nominal run at each corner also measures the driver's compression, clocks the code table through
the DACs and bbcore (the tone deck), and runs the whole chain for 8 ns with static codes. The
model's tone output power, through its fitted filters and the code hold, must match these
transistor runs within 1 dB. The logic's benches are
commands too: `logic` runs txctl's self-checking testbench and reset test in Icarus, `lotrim` does
the same for the trim logic (doc/lotrim.md), and `flow` takes elmtx_ctl (txctl and lotrim) through
the PDK's stock OpenROAD flow and times it at the slow and fast Liberty corners (doc/txctl.md).

bench/crossings.toml adds three crossings of the supply, temperature and passive corners to the
sign-off corners, and `make crossings` runs each block's shortest bench there (doc/crossings.md).
tools/codetable.py searches the joint code table (bench/codetable.csv) and writes its sources
(bench/codes.spice). tools/spectrum.py reads the waveform that the chain and bbline benches write
and prints the line levels.

## Make targets

`make corners` runs the chain and gain benches at every corner, `make mc` the mismatch benches,
`make runs` the design runs, `make crossings` the crossings and `make core` the drawn core's
sign-off. `make extracted` draws the core and writes the netlist that every elmtx bench simulates,
Magic's extraction with each device's fingers merged (layout/merge_fingers.py). `make convergence`
runs the chain and gain benches against half their time step and a ten times tighter reltol, and
`make model-convergence` does the same for the model bench (doc/ci_time.md, doc/model.md). `make model` runs the model bench at tt, `make logic` and `make lotrim` the logic's
testbenches and `make flow` its OpenROAD flow. `make trim` runs the trim's benches and the standby
bench at their corners, and `make cosim` one whole trim with the logic in d_cosim (doc/wake.md). `make datasheet` writes doc/datasheet.md, its
pictures and the results table above from the sign-off runs in build/signoff (`make datasheet
SIGNOFF_BUILD=DIR` reads them from DIR).
