# CI time of the chain and gain benches

The chain and gain benches simulate the whole transmit chain, with the drawn core as its extraction
with the fingers merged. Device evaluation takes 81 to 89% of a run, and every time point costs
3.1 to 4.2 Newton iterations, so the CPU time follows the number of points computed, accepted and
rejected. Both benches were held back by their step control rather than by their length. The budget
is 10 min a chain run and 3 min a gain run, at each of the five corners.

## Before

Every bench ran gear with reltol 1e-4 from the project's [spice] options. The decks are
bench/chain.spice and bench/gain.spice as of 51f3d17, run at tt with
`signoff sim signoff/elmtx.toml BENCH --corner tt` on the merged-finger core.

| Bench | CPU | Accepted | Rejected | Iterations a point | Device evaluation |
|---|---|---|---|---|---|
| chain, 350 ns | 18.6 min | 68,259 | 27,073 (28%) | 3.62 | 88% |
| gain, 11 x 20 ns | 9.5 min | not printed | not printed | not printed | not printed |

The chain's step was set by the truncation error at reltol 1e-4 (about 5 ps on average), and more
than a quarter of the points were thrown away. The gain deck capped the step at 4 ps, which fixes
about 5,000 points a setting. On the per-finger extraction the last clean CI run measured 23 to 31
min a chain run and 16 min a gain run (Budgets section of the architecture).

## Settings

| Bench | Integration | reltol | Maximum step | Print step | Run |
|---|---|---|---|---|---|
| chain | trapezoidal | 1e-3 | 10 ps | 10 ps | 100 ns settling and one 250 ns window, unchanged |
| gain | trapezoidal | 2e-3 | 20 ps | 4 ps | 10 ns settling and 12 carrier periods (5 ns) a setting, was 24 periods |

Each deck sets these in its .control block with `option`, so every other bench keeps the project's
gear and reltol 1e-4. The maximum step and reltol are the deck parameters max_step and rel_tol,
which `--at` can change. Both decks also select KLU, which takes a few percent off the matrix work
and gives the same points.

- The trapezoidal rule does not damp the Q = 10 tank and detunes it a quarter as much as gear at
  the same step. Gear at a 10 ps step lowered the output line noticeably against half the step. At
  reltol 1e-3 the chain rejects no point.
- The chain's maximum step equals its print step, so most accepted points fall on the grid that
  linearize writes for tools/spectrum.py, and little is lost to interpolation.
- The gain bench reads each level after linearize on its 4 ps grid. The 20 ps step lowers every
  setting's level by a few hundredths of a dB through that interpolation, nearly equally, so the
  steps between settings keep their values.
- The 10 ns of settling in the gain bench stays, because the top setting's level is still rising
  then and a later window raises it. A window of 12 periods instead of 24 moves the steps far less
  than a shorter settling.
- The chain starts its DAC flip-flops from the first code with `.ic`. From the operating point
  alone they came up metastable or at a code that followed the solver, and the image and
  counter-IM3 lines in the window followed them by 2 to 3 dB (CI time failures).
- The chain keeps its 100 ns of settling, because a shorter settling moved the image and
  counter-IM3 lines.

## After

Each run is one thread on the merged-finger core, with other work sharing the machine. The ff_cold
runs are the chosen runs of `make convergence`, the others come from
`signoff sim signoff/elmtx.toml BENCH --corner CORNER --samples 0` with the committed decks.

| Bench | Corner | CPU | Accepted | Rejected | Iterations a point | Device evaluation |
|---|---|---|---|---|---|---|
| chain | tt | 5.3 min | 35,280 | 0 | 3.77 | 89% |
| chain | ss_hot | 5.2 min | 35,280 | 0 | 3.58 | 89% |
| chain | ss_hot_bcs | 5.9 min | 35,280 | 0 | 3.59 | 89% |
| chain | ss_cold | 6.4 min | 35,280 | 0 | 3.85 | 89% |
| chain | ff_cold | 7.4 min | 35,280 | 0 | 3.88 | 89% |
| gain | tt | 2.1 min | 8,558 | 11 | 4.22 | 82% |
| gain | ss_hot | 1.7 min | 8,558 | 0 | 4.13 | 83% |
| gain | ss_hot_bcs | 1.4 min | 8,558 | 0 | 4.12 | 84% |
| gain | ss_cold | 1.9 min | 8,558 | 0 | 4.22 | 81% |
| gain | ff_cold | 2.0 min | 8,626 | 51 | 4.18 | 84% |

The figures at tt against the decks of 51f3d17:

| Figure | Before | After |
|---|---|---|
| pout_dbm | -0.7881 | -0.7945 |
| sideband_dbc | 48.499 | 47.652 |
| cim3_dbc | 51.268 | 52.307 |
| lo_dbc | 58.307 | 62.059 |
| pdc_mw | 22.655 | 22.674 |
| span_db | 27.767 | 27.713 |
| min_step_db | 1.912 | 1.882 |
| step_error_db | 0.175 | 0.181 |

The chain's image, LO and counter-IM3 lines moved with the start of the DAC flip-flops (CI time
failures). The convergence runs below show that the step control moves them far less. Every gain
step at tt stays within 0.03 dB of its earlier value. The largest change is the top step (step9),
which the shorter window lowers because the top setting's level is still rising.

## Convergence

`make convergence` runs both benches at ff_cold, the slowest corner, at the chosen setting, at half
the maximum step and at a ten times tighter reltol, and prints every figure with its two
differences. The figures that have a tolerance:

| Figure | Chosen | Half step | Tight reltol | Tolerance |
|---|---|---|---|---|
| chain pout_dbm | 0.2047 | +0.0059 | +0.0001 | 0.05 dB |
| chain cim3_dbc | 47.229 | +0.095 | +0.123 | 0.5 dB |
| chain sideband_dbc | 40.672 | +0.056 | +0.056 | 0.5 dB |
| gain step0 | 3.6919 | +0.0017 | +0.0013 | 0.05 dB |
| gain step1 | 3.0754 | +0.0019 | +0.0038 | 0.05 dB |
| gain step2 | 3.2573 | +0.0075 | +0.0088 | 0.05 dB |
| gain step3 | 3.4511 | +0.0156 | +0.0161 | 0.05 dB |
| gain step4 | 2.1999 | -0.0126 | -0.0157 | 0.05 dB |
| gain step5 | 3.4153 | +0.0147 | +0.0154 | 0.05 dB |
| gain step6 | 2.0949 | -0.0128 | -0.0154 | 0.05 dB |
| gain step7 | 3.2627 | +0.0135 | +0.0147 | 0.05 dB |
| gain step8 | 1.8362 | -0.0080 | -0.0081 | 0.05 dB |
| gain step9 | 1.9792 | +0.0049 | +0.0050 | 0.05 dB |

The other chain figures move by at most 0.042 mW (pdc_mw) and 1.4 mV (the headroom figures). The LO
line, 62 dBc below the wanted line, moves by 0.42 dB at half the step. Each gain level (gainN_dbv)
rises by 0.010 to 0.044 dB at half the step, nearly alike at every setting, which is the
interpolation loss of the 20 ps step. The half-step runs took 11.7 min (chain) and 3.0 min (gain),
the tight-reltol runs 14.7 min and 4.2 min, with about 30% of their points rejected.

The setting rests on no detail of the divider, mixer or bias sizes or of the model, all of which
can still change. What the step leaves is the integration and interpolation error at the 2.4 GHz
carrier and the 4.8 GHz LO, and both references lie within a third of every tolerance. A change that
sharpens the LO edges or raises the tank's Q should still be followed by `make convergence`.

## Time-outs

signoff/elmtx.toml gives the chain 25 min and the gain bench 8 min a run. That is more than three
times the slowest chosen run here, so it holds with eight runs sharing the machine in CI, and it
still covers the tight-reltol runs of `make convergence`.

## Whole sign-off

`bash .ci/run` in a fresh clone with an empty HOME (commit bac5d22, 8 cores) took 21.9 min of wall
time and 150 CPU minutes (148.6 user and 1.2 system, from `time`), against the aim of 30 min and
the budget of 180 CPU minutes. Both configurations ended SIGNOFF PASS. elmtx's spec group took
926 s and its faults 359 s, and bbcore's sign-off ran beside it. The run time of each bench, from
`../shared/tools/bench-times` on that clone's build/signoff, is wall time a run with every core
busy, so it is a little above the CPU time:

| Configuration | Bench | Runs | Run time | Longest run |
|---|---|---|---|---|
| elmtx | chain | 5 | 53.4 min | 652 s |
| elmtx | model | 85 | 31.6 min | 59 s |
| elmtx | divphase | 160 | 13.7 min | 6 s |
| elmtx | gain | 5 | 10.5 min | 131 s |
| elmtx | bbdc | 150 | 9.3 min | 8 s |
| elmtx | flow, divstart, logic | 7 | 2.0 min | 62 s |
| elmtx | fault div2_q_route_load (irr, model) | 80 | 11.5 min | 11 s |
| elmtx | fault div2_slave_on_master_phase (divstart) | 5 | 0.9 min | 11 s |
| elmtx | fault txctl_swapped_entries (logic) | 1 | under 0.1 min | |
| bbcore | bbdc, drc, lvs, fault | 123 | 18.9 min | 32 s |

The chain sets the spec group's length (9 to 11 min a corner under this load, against 5 to 7 min
alone), and the irr fault's model samples, which signoff reruns two at a time, set the fault
group's. Each model sample starts its decks as separate processes, three at a time, so the fault
group fills the cores that the two reruns leave idle (Error-and-noise model, Run time and
convergence). A model sample still takes 20 to 24 s of CPU against the 15 s of the plan's budget
table, which stays listed.

The same 150 CPU minutes are about 75 min of wall time on a machine with 2 cores, inside
the 120 min that a landing allows.

## With the start-up trim

`bash .ci/run` in a fresh clone with an empty HOME (commit 1872835, 8 cores) took 44.5 min of wall
time and 240 CPU minutes (237.2 user and 2.8 system, from `time`), against the aim of 30 min and the
budget of 180 CPU minutes, so both are missed (listed). elmtx ended SIGNOFF OPEN with only its
listed row, bbcore SIGNOFF PASS. elmtx's spec group took 1478 s and its faults 1167 s. Run time of
each bench from `../shared/tools/bench-times` on that clone's build/signoff, wall time a run with
every core busy:

| Configuration | Bench | Runs | Run time | Longest run |
|---|---|---|---|---|
| elmtx | chain | 5 | 82.0 min | 1017 s |
| elmtx | model | 85 | 40.1 min | 81 s |
| elmtx | fault div2_q_route_load (irr, model) | 80 | 38.2 min | 36 s |
| elmtx | divphase | 160 | 21.8 min | 12 s |
| elmtx | gain | 5 | 15.3 min | 191 s |
| elmtx | bbdc | 150 | 12.2 min | 8 s |
| elmtx | fault trimdac_q_sign_reversed (trimsearch) | 10 | 8.7 min | 93 s |
| elmtx | comparator | 80 | 5.9 min | 7 s |
| elmtx | trimsearch | 10 | 5.1 min | 41 s |
| elmtx | trimdac | 40 | 4.0 min | 11 s |
| elmtx | trimpair, standby, trimnoise, cmpload and their faults | 27 | 3.4 min | 56 s |
| elmtx | flow, divstart, logic, lotrim and their faults | 14 | 5.6 min | 122 s |
| bbcore | bbdc, drc, lvs, fault | 123 | 18.0 min | 34 s |

The trim's own benches take about 27 run-minutes against the 20 allowed. The larger cost is
indirect:

- Every chain and gain point now evaluates the trim DACs, the comparator, the mixer's hold switches
  and the enables, about 320 devices more, so the chain's runs went from 5 to 7 min alone to 17 min
  under this load.
- The model's core deck reads the trim DACs, four codes and four array widths in each sample, about
  3 s more a sample, and the irr fault reruns all 80 samples.
- The search's operating points all start from gmin stepping (about 150 Newton iterations each),
  because hints from the tt operating point did not hold with mismatch or at the other corners.

On a machine with 2 cores the same 240 CPU minutes take about 120 min, at the limit of a landing.

### Trim benches: settings and convergence

| Bench | Settings | Convergence run | Result |
|---|---|---|---|
| trimpair | gear, reltol 1e-3, 2 ns largest step | `signoff sim signoff/elmtx.toml trimpair --corner tt --samples 0` with `--at max_step=1n` and with `--at rel_tol=1e-4` | ripple_error_lsb 0.00272, 0.00272 and 0.00267 LSB, lsb_mv 1.1559 in all three |
| standby | the project's gear and reltol 1e-4, 0.5 ns largest step | `signoff sim signoff/elmtx.toml standby --corner ff_cold --at temp=85 --samples 0`, with and without `--at max_step=0.25n` | idd_ua 4.797 and 4.788 |
| trimsearch | operating points, the project's reltol 1e-4 | none needed for the step; gmin stepping changes the iterations and not the answers (the same codes and residuals to five digits at tt and ff_cold, two samples each) | |
| comparator, trimdac | as their notes give | half the step and reltol 1e-5 (Trim comparator; Trim DAC) | identical trip points and figures |
