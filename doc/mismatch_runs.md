# Mismatch runs

Image rejection and LO leakage come from mismatch in four places: the DAC units, the mirrors of
bbcore, the mixer quads and the divider. We run them in five benches, each with the kit's mismatch
models and the sample number as seed (seeds 1 to N, the same at every corner).

| Bench | Circuit | Mismatch that reaches the figures | Figures |
|---|---|---|---|
| bbdc | bias, two dac4, bbcore, mixer as DC load | DAC units, mirrors | baseband DC error of each path |
| iqgain | as bbdc | DAC units, mirrors | I/Q gain error at the transconductor output |
| divphase | div2, mixer as load with 0.8 mA in each quad | divider | divider I/Q phase error at its outputs |
| mixmc | div2, bbcore fed with DC currents, mixer, driver with balun and 100 ohm | mirrors, quads, divider | LO feedthrough, I/Q gain and phase error at the mixer output |
| bbac | bias, bbcore fed with DC currents, mixer as load | mirrors, filter resistors and capacitors | small-signal I/Q gain and phase at 4 MHz |

## Commands

`make mc` runs all five benches at tt, ss_hot, ss_cold and ff_cold. The figures below were made
on the schematic core, before bbcore was drawn. Since then every elmtx bench simulates the
extracted core, and the sign-off run's figures for bb_dc_error and div_phase are in the README. bbdc and divphase take the
samples of their rows (30 and 16, divphase at 4.7 and 5.0 GHz). iqgain and mixmc have no row, so
they get `--samples 30` and `--samples 16`. For such a bench `signoff sim` prints the range and
sigma of each figure but no mean, so the target's last step takes the mean and the sample sigma of
every figure from the sample logs under build/mc. The exact command for a table below is the
target's line for that bench and corner, for example

```
signoff sim signoff/elmtx.toml iqgain --corner tt --samples 30 --out build/mc/iqgain_tt
signoff sim signoff/elmtx.toml mixmc --corner ss_hot --samples 16 --out build/mc/mixmc_ss_hot
```

We ran those lines one corner at a time with `-j 1` added, and read the means and sigmas with the
target's awk step. The sigma that signoff prints agreed with ours wherever we compared them.

## Baseband I/Q gain

iqgain is the bbdc circuit with both DACs at code 15 for the first 360 ns and at code 0 for the
next, each read after the filters settle. The swing of a path is its differential current into the
quads at code 15 less that at code 0, about 2.3 mA at tt, so the offsets of both codes drop out.
The error is Q against I, 100 (swing_Q / swing_I - 1).

| Corner | Mean | Sigma | Samples | Swing I, mean |
|---|---|---|---|---|
| tt | -0.044% | 0.183% | 30 | 2.326 mA |
| ss_hot | -0.029% | 0.143% | 30 | 2.166 mA |
| ss_cold | -0.047% | 0.225% | 30 | 2.159 mA |
| ff_cold | -0.052% | 0.225% | 30 | 2.479 mA |

Every corner is inside the plan's 0.33% sigma for the I/Q gain (design review R9, second column),
with a margin of 32% at the cold corners. The error is the DAC and mirror part alone. The mixer
and divider add their own part (next section).

## Mixer and LO path

mixmc drives div2 from a 4.8 GHz sine through 50 ohm on each side, with the bench kick of the
divider benches. The transconductor currents come from the real bbcore at the top gain setting,
fed at its diodes by bench sources at the centre code (125 uA a side, behind 1 MOhm). The DACs are
left out, because their latches need a clocked settling run of several hundred ns and their
mismatch is in bbdc and iqgain already. The mixer runs at the top load setting into the driver at
DT = 3, loaded by the balun and 100 ohm. Zero-volt sources read the DC current into each quad.

The deck runs three transients from the operating point: no baseband step, then a 70 uA
differential step at the I diodes (half the code table's tone peak of 139 uA), then the same at Q. Each
reads the 2.4 GHz phasor of MOP-MON over eight output periods after 4 ns. A step's line is its
phasor less that of the run without a step, and the 2.4 GHz line from a DC step in one path has the
amplitude of the wanted line of a tone with that peak. The figures are

| Figure | Meaning |
|---|---|
| iq_gain_error_pct | Q line against I line, 100 (\|Q\| / \|I\| - 1), mirrors, quads and divider |
| mixer_gain_error_pct | the same per unit of step current measured into each quad, so quads and divider alone |
| iq_phase_error_deg | angle between the Q and I lines less 90 degrees, positive when they are more than 90 degrees apart |
| lo_line_dbc | wanted line over the 2.4 GHz line with no step, the mirrors' offset included |
| lo_feedthrough_ua | that line less the part that the mirrors' measured offset currents give, as the DC quad current that would give it |
| lo_feedthrough_dbc | wanted line over that rest |
| lo_offset_i_ua, lo_offset_q_ua | the rest written as a DC offset in each path |

The DC step is carried by the mirrors without a filter loss, so the mixer output phase error comes
from the quads and the divider alone.

| Corner | iq_gain_error_pct | mixer_gain_error_pct | iq_phase_error_deg | Samples |
|---|---|---|---|---|
| tt | +0.021 / 0.210 | +0.022 / 0.143 | -0.080 / 0.281 | 16 |
| ss_hot | +0.001 / 0.181 | +0.016 / 0.139 | -0.111 / 0.327 | 16 |
| ss_cold | +0.022 / 0.273 | +0.018 / 0.188 | -0.126 / 0.337 | 16 |
| ff_cold | +0.032 / 0.268 | +0.023 / 0.168 | -0.058 / 0.309 | 16 |

Each entry is mean / sigma.

| Corner | lo_feedthrough_ua | lo_feedthrough_dbc | lo_line_dbc | lo_offset_i_ua | lo_offset_q_ua | Wanted line |
|---|---|---|---|---|---|---|
| tt | 1.93 / 0.84 | 49.9 / 4.3 | 39.3 / 4.2 | -0.70 / 0.86 | -0.62 / 1.74 | 73.5 mV |
| ss_hot | 2.75 / 1.17 | 46.7 / 4.1 | 40.1 / 3.9 | -1.06 / 1.17 | -0.79 / 2.49 | 74.0 mV |
| ss_cold | 1.46 / 0.59 | 52.1 / 4.1 | 38.2 / 4.7 | -0.61 / 0.64 | -0.48 / 1.26 | 77.2 mV |
| ff_cold | 1.26 / 0.53 | 53.8 / 4.5 | 38.0 / 5.0 | -0.44 / 0.58 | -0.43 / 1.10 | 73.0 mV |

The step into each quad reads 0.535 to 0.556 mA of the 0.56 mA that 70 uA gives at eight units.

We read these results as follows.

- The quads and divider leave an LO line equal to about 2 uA of quad offset at tt and 2.7 uA at
  ss_hot, against 1.2 mA of full-scale tone current. That is about 0.2% of full scale, against a
  baseband DC error of 0.21 to 0.46% sigma in each path (bbdc, below), so LO leakage is set mostly
  by the DACs and mirrors.
- The quads and divider add 0.14 to 0.19% sigma of I/Q gain error. Taken as independent of the
  baseband part, the two give 0.23% (tt), 0.20% (ss_hot), 0.29% (ss_cold) and 0.28% (ff_cold),
  inside 0.33%.
- The phase error at the mixer output has a sigma of 0.28 to 0.34 degrees, the divider's 0.24 to
  0.26 degrees (divphase, below) with the quads added. It touches the 0.33 degree budget, which the plan gave to the
  divider alone, at ss_hot and ss_cold.
- The means are small against the sigmas. In the runs with a step in one path the other path's quad
  current moves by about 0.25% of the step (1.3 to 1.4 uA in the tt sample logs), through the output
  swing at the quads. That coupling is part of every figure above. Without mismatch
  (`signoff sim signoff/elmtx.toml mixmc --corner tt`) it leaves -0.008% of gain error and
  -0.004 degrees of phase error, and the LO line is 105 dB under the wanted line.
- lo_feedthrough_ua is a magnitude, so its mean and sigma describe a one-sided spread. The model
  should draw lo_offset_i_ua and lo_offset_q_ua and add them to the baseband offsets.

iqgain and mixmc hold disjoint parts only through mixer_gain_error_pct: mixmc's iq_gain_error_pct
already holds the mirrors, which iqgain holds too.

## Baseband DC error and divider phase

These are the rows bb_dc_error and div_phase, run by `make mc` at every corner, here on the
symmetric div2 with the bench kick. The 3-sigma figure is the one that signoff prints for the row,
mean plus or minus three sigma.

| Corner | error_i | error_q | bb_dc_error, 3 sigma | Samples |
|---|---|---|---|---|
| tt | -0.021 / 0.260 | -0.031 / 0.351 | -1.19% / +1.14% | 30 |
| ss_hot | -0.024 / 0.213 | -0.024 / 0.283 | -0.98% / +0.91% | 30 |
| ss_cold | -0.019 / 0.300 | -0.038 / 0.407 | -1.39% / +1.29% | 30 |
| ff_cold | -0.021 / 0.336 | -0.043 / 0.459 | -1.55% / +1.50% | 30 |

Entries are mean / sigma in percent of full scale. Each path stays inside the plan's 0.67% sigma.

| Corner | 4.7 GHz | 5.0 GHz | div_phase, 3 sigma | Samples |
|---|---|---|---|---|
| tt | -0.005 / 0.243 | -0.011 / 0.239 | within 0.73 degrees | 16 |
| ss_hot | -0.038 / 0.237 | -0.046 / 0.237 | within 0.76 degrees | 16 |
| ss_cold | +0.015 / 0.239 | +0.011 / 0.239 | within 0.73 degrees | 16 |
| ff_cold | +0.024 / 0.264 | +0.021 / 0.263 | within 0.82 degrees | 16 |

Entries are mean / sigma in degrees, against the plan's 0.33 degrees.

## Divider start-up

div2 is symmetric. divstart and divphase inject 2 uA for 200 ps into one master output at t = 0, so
the divider leaves its balanced operating point without waiting on rounding.

| Corner | start_ns | Command |
|---|---|---|
| tt | 0.832 | `signoff sim signoff/elmtx.toml divstart --corner tt` |
| ss_hot | 0.832 | `signoff sim signoff/elmtx.toml divstart --corner ss_hot` |
| ss_cold | 0.832 | `signoff sim signoff/elmtx.toml divstart --corner ss_cold` |
| ff_cold | 0.416 | `signoff sim signoff/elmtx.toml divstart --corner ff_cold` |

The start time is counted in whole output periods (0.42 ns at the 4.8 GHz LO). The figures are those of the sign-off run, which reruns these commands' bench at every corner. With the planted fault
(slave latch on the master's phase) applied to a copy of the project, the tt run printed 30 ns, the
whole window, and the row failed.

## Filter pole mismatch

bbac with 30 samples at tt (`signoff sim signoff/elmtx.toml bbac --corner tt --samples 30 --out
build/mc/bbac_tt`, on the extracted core) gives the I/Q phase at 4 MHz between the I plus and Q
plus paths a sigma of 0.017 degrees, against the plan's 0.3 degrees for filter pole mismatch.
Its gain figure compares one side of each path, so it holds the single-ended mirror mismatch
(0.27% sigma) and is not the differential I/Q gain error of iqgain.

## Run time

| Bench | CPU a run | Note |
|---|---|---|
| iqgain | 6 s | 720 ns at 10 ns steps |
| mixmc | 59 to 65 s | three 7.5 ns transients at 2 ps |
| divstart | 13 s | one 30 ns transient |
| bbdc | 5 to 7 s | as iqgain |
| divphase | 6 to 7 s | one 8.6 ns transient |
