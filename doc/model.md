# Error-and-noise model

The model is a complex-envelope simulation of the chain at one corner, built from block runs at
that corner. It follows the signal as the transistors carry it: 4-bit codes at 32 MS/s, the
mirror's DC transfer, each path's filter, the mixer's conversion into the 2.4 GHz line at the
driver input, and the driver with its balun into 100 ohm. It gives the figures that the chain
bench cannot reach in CI time (image rejection per mismatch sample, LO leakage, O-QPSK EVM) and
the tone's output power that is compared with the transistors. The code is in model/, and its
tests run with `make test`.

## Equations

The baseband currents at the quads are

    iI(t) = hI(t) * I_I[cI(t)],   iQ(t) = hQ(t) * I_Q[cQ(t)]

where cI and cQ are the codes held for one 31.25 ns period each, I_I and I_Q are the differential
quad currents of the 16 codes at the top gain setting (offset and DAC unit mismatch included), and
hI and hQ are the filters, each normalised to a DC gain of 1 so that the DC gain stays in I_I and
I_Q. The complex envelope at the driver input, against the carrier at fLO/2, is

    v(t) = C_I iI(t) + C_Q iQ(t) + F

with the conversions C_I and C_Q (V peak per A) and the LO feedthrough F (V peak). For exact
quadrature C_Q = +j C_I, and the wanted line is the upper sideband. Every phasor P is taken with
out(t) = Re(P exp(j w t)). The envelope at the load is

    y(t) = G(|v(t)|) v(t)

where G is the driver and balun's complex gain against the input amplitude, interpolated in
magnitude and in unwrapped phase. A line of peak phasor Y at the load gives |Y|^2 / (2 x 100 ohm).

Each filter is fitted from its AC response by vector fitting (scikit-rf), with up to eight poles.
The fit with the fewest poles whose error stays within 0.003 of the DC gain at every point is
kept, and a response that no stable fit reaches fails. The fitted poles are a state space that is
discretised with a zero-order hold on a grid of 32 points a code (0.98 ns), which is exact for
held codes.

## Figures

| Figure | Definition |
|---|---|
| pout_dbm | wanted line at +4 MHz from the carrier |
| irr_dbc | image rejection of the modulator, from its I/Q gain and phase error at 4 MHz |
| tone_image_dbc | wanted line over the image at -4 MHz, with the code table's own image in it |
| lo_leakage_dbc | wanted line over the line at the carrier |
| cim3_dbc | wanted line over the counter-IM3 line at -12 MHz |
| tone_ua | the tone's line in iI + j iQ at +4 MHz, the per-path peak of the filtered tone |
| cw_model_dbm, cw_chain_dbm | the carrier line for the static codes (14, 7), from the model and from the whole chain |
| tone_model_dbm, tone_transistor_dbm | wanted line over the last period of the clocked tone sequence, from the model's baseband and from the measured quad currents |
| pout_error_db | tone_error_db + cw_error_db, defined under "Agreement with the transistors" |
| evm_pct | O-QPSK EVM, simulated error and noise estimate added in rms |

The image rejection is the textbook one, (1 + g^2 + 2 g cos p) / (1 + g^2 - 2 g cos p), where
g and p are the magnitude and the departure from +90 degrees of G_Q / G_I. Each path's gain G is
the slope of its code transfer (a least-squares line over its codes), times its fitted filter at
4 MHz, times its conversion C. The code table's tone has an image of its own at -47.2 dBc from the
4-bit quantisation, which is a property of the test signal and not of the chain. It is left out of
irr_dbc and kept in tone_image_dbc, which is what the chain bench's sideband figure sees.

The tone figures use the joint code table of the chain bench, in its periodic steady state over
one coherent 250 ns window. The state at the start of the window is solved exactly, so slow
poles need no settling time. LO leakage is therefore referred to the filtered tone, with the
filter's loss at 4 MHz in it.

For EVM the codes carry an IEEE 802.15.4 O-QPSK frame (2450 MHz PHY): the preamble, the SFD and
26 random symbols from a fixed seed, 1152 chips in all. The chips are half-sine pulses at
2 Mchip/s with Q one chip behind I, at 7 codes peak around mid-scale, and each code holds the
value at the middle of its sample period. The envelope y(t) is compared with the ideal envelope
at every chip's peak (I chips at 2n + 1 chips, Q chips at 2n + 2) after the delay (in 0.98 ns
steps) and one complex gain are removed. Nothing else is taken out, so the LO line, the image and
the filter's ISI all count.

The noise part of EVM is an estimate. The output noise densities of the core's paths are taken
as flat over a 2 MHz channel (1 MHz of each path's baseband), converted with C_I and C_Q and the
driver's gain at the signal's rms amplitude, and referred to the same reference.

With the ideal parameters (linear codes, flat filter, exact quadrature, no noise) the EVM is
7.67%, all of it quantisation. A 16-level code has no zero, so every half-sine crossing sits half
a code off, and a real filter recovers part of that at the crossings where the chip changes sign.
The test that checks this value (`make test`) compares the chain with the codes alone.

## Parameters

Every parameter comes from block runs at the corner, and in a mismatch sample from runs of that
sample. Currents are differential, voltages are differential peak. The decks are in model/decks,
and `python3 -m model` runs them through the header and netlist that signoff gives the bench, so
bbcore is its extracted layout there.

| Parameter | Unit | Deck | Measured as |
|---|---|---|---|
| code_current_i, code_current_q | A, 16 each | core | DC current into each path's quads at each code, two DACs, bias and bbcore at the top setting with the mixer as load, offset and DAC unit mismatch included |
| filter_frequency, filter_i, filter_q | Hz, any scale | filter | small-signal quad current over DAC current of each path at mirror widths 0, 1, 3 and 7, 10 kHz to 100 MHz; the model uses width 7 |
| conversion_i, conversion_q, feedthrough | V/A, V | mixer | the 2.4 GHz line at the driver input in each case is conversion_i times the I quad current, plus conversion_q times the Q quad current, plus the feedthrough, solved over the case without a step and the tone-sized steps in I and in Q |
| driver_input_v, driver_gain | V, complex | mixer, long cases (nominal) | the lines at the driver input and at the 100 ohm load for the steps in I, output over input |
| noise_i, noise_q | A/sqrt(Hz) | filter | .noise of each path's quad current, rms over 100 kHz to 3 MHz |

The core deck holds the DAC clock low, so each DAC slave latch holds, and pins the slave latch
nodes with sources behind 100 ohm to the state of each code pair. Each pair is then a plain
operating point (`op`), and the sources are moved with `alter` without re-reading the netlist.
Once a latch agrees with its source, the source carries no current, so the pinning does not load
the DAC. The nominal run takes all sixteen codes on both paths. A mismatch sample takes the pairs
(1, 14), (14, 1), (8, 7) and (7, 8), and the model uses each path's least-squares line through its
four codes. The deck also holds both trim DACs (see Start-up trim), at word 0 for every code pair.

The mixer deck feeds bbcore's diodes from DC sources at mid-scale (125 uA each) with a differential
step in one path, and drives the divider, the mixer, the driver, the balun and the 100 ohm load. The
step of 140 uA is the tone's peak (6.96 codes of 20 uA). Each case restarts the divider (with the 2
uA kick of the other benches) and reads the lines and the quad currents over the last output
periods. Every run has three short cases (no step, 140 uA in I, 140 uA in Q) of 3.5 ns at a 3 ps
step, read over the last two periods. They give the ratios that image rejection and LO leakage need.
The nominal run adds two long cases (140 and 168 uA in I) of 8 ns at a 4 ps step, read over the last
eight periods, because the output line at the load settles slowly with the tank. They give the
driver curve, and the 140 uA case scales the short cases' conversions and feedthrough to its own
level, with their ratios kept. A mismatch sample leaves the driver's gain flat, and runs the filter
deck at the top width only. A case whose divider started in the other state (its output phase more
than 45 degrees from the first case's) fails the run.

The short cases run with a start-up aid in the deck (see Start-up settling). From 0.6 to 2 ns,
while the divider runs, ibdiv and VLOB are held at their operating points through 10 ohm, and the
common mode of the four quad gates is pulled onto VLOB through 200 ohm a gate. The aid is then
released over 0.4 ns, 0.27 ns before the window. Both targets are the nodes' settled
values, because no DC current flows into ibdiv's gates or through the gate feeds once the LO runs.
The gates' common mode carries no LO fundamental, so the pull does not load the LO. The long cases
run without the aid, as the chaincw deck does, so that both carry the same drift.

The nominal run also simulates the whole chain (deck chaincw) at the top setting with the codes held
at I = 14 and Q = 7, with the slave latches set by .ic, and reads the carrier line at the load over
the same eight periods at the end of 8 ns. Note that no run of the model is settled in full, and
the model's CW power and the chain's are therefore read at the same instant, so that the drift is
left out of the comparison. The chain's output line grew by 0.18 dB from 8 to 16 ns (cw_chain_dbm
in `make model-convergence`, chosen against double_length).

## Start-up trim

The chip cancels each path's DC offset at start-up with a signed trim current at the mirror input
(T5 the sign, T4 to T0 the magnitude m, a current of m + 1/2 LSB on the P side for sign 0 and on the
N side for sign 1). The model repeats that search on every run from the core deck and prints the LO
leakage after it. The mixer's own feedthrough cannot be seen by the static search, so it is kept in
full.

The core deck reads, besides its code pairs:

- the trim DACs at words 31 and 63 on both paths at codes (7, 8), against word 0 at the same codes.
  The LSB at the quads is the step from word 0 to word 31 over 31, so it holds the mirror's current
  ratio of that sample. The magnitude bits are the same sources for both signs, so word 32 is taken
  31 LSB above word 63, and the midpoint of the two code-0 words is the path without trim current.
  The model takes that midpoint out of every reading.
- codes (8, 7) and (7, 8) at the widths 111, 011, 001 and 000 (8, 4, 2 and 1 units), each pair one
  DC sweep of the width pins. A width step converges directly from the point before.
- the mixer's DC load a side at the top setting, the drop across both loads over the sum of the four
  quad currents.

The search runs on each path's current at the 7/8 pattern, the mean of codes 7 and 8 at the top
width. The first decision, at word 0, sets the sign (1 from the comparator gives sign 0), and each
magnitude bit from 4 down to 0 is kept when the decision is 1 for sign 0 or 0 for sign 1. The
comparator gives 1 when the path's current plus the trim plus its own residual is below zero. The
residual is drawn for each sample and path from a normal distribution with a sigma of 0.083 mV (0.25
mV at 3 sigma) at the chop difference, seeded from the sample's seed and the path, and referred to
the quad current as V / (2 R) with the measured load R. The nominal run has no mismatch and takes a
comparator without residual. Without residual the search leaves at most one LSB, always on the side
of the offset's sign for offsets beyond half an LSB (5.3 LSB gives sign 1 and magnitude 4, so 0.8 LSB
remain).

The words found at the top width are kept at every width. Each other width is read at codes 7 and 8
only. Its transfer is the top width's, scaled by the ratio of the 7 to 8 steps of the two widths and
moved onto the width's own 7/8 average, and the trim current is scaled by the same ratio. The
mixer's feedthrough is taken to scale with the quads' DC current (the sum of the four, read at each
width), and each width takes its own filter.

EVM after trim uses the same frame as evm_pct. The filters have a DC gain of 1 and start from the DC
state of the first code, so the trim moves the filtered currents by exactly its own current, and the
frame is simulated once for both figures. A mismatch sample has no driver curve, so its EVM leaves
out the driver's compression that the nominal evm_pct holds.

| Figure | Definition |
|---|---|
| lo_leakage_trimmed_dbc | wanted line over the line at the carrier after trim, top width (lo_leakage_trimmed_w8_dbc) |
| lo_leakage_wN_dbc, lo_leakage_trimmed_wN_dbc | the same before and after trim at N = 1, 2, 4 and 8 units |
| trim_code_i, trim_code_q | the word found, T5 to T0 as a number (32 and above is sign 1) |
| trim_offset_i_lsb, trim_left_i_lsb | the path's current at the 7/8 pattern before and after trim, in trim LSB |
| trim_lsb_i_ua | quad current a trim LSB at the top width |
| trim_code0_step_i_lsb | step between words 0 and 32, 0 for a DAC with a zero code and 1 with the half LSB |
| trim_residual_i_mv, trim_load_ohm | comparator residual drawn at the chop difference, and the load R |
| evm_untrimmed_pct, evm_trimmed_pct | O-QPSK EVM before and after trim at the top width |

The Q figures carry q in place of i. trim_code0_step reads about 0.1 LSB off its value, because the
sign-1 step comes through the N side of the mirror, whose gain differs from the P side's by some
tenths of a percent.

The model bench at tt and ss_hot with 16 mismatch samples each gave the figures below, each the
mean less three sigma of the samples' dB figures, as the lo_leakage row takes it. EVM is the range
over the samples.

| Figure | tt | ss_hot |
|---|---|---|
| LO leakage before trim, 1, 2, 4 and 8 units (dBc) | 30.0, 32.8, 30.6, 29.4 | 30.9, 33.6, 31.6, 28.6 |
| LO leakage after trim, 1, 2, 4 and 8 units (dBc) | 31.8, 32.4, 35.1, 40.2 | 33.4, 33.4, 36.4, 37.9 |
| Offset at the 7/8 pattern, I and Q (trim LSB) | -2.9 to 1.6, -2.2 to 3.1 | -2.5 to 1.5, -2.0 to 2.8 |
| Left after trim, I and Q (trim LSB) | -1.05 to 0.42, -1.01 to 0.62 | -0.96 to 0.98, -1.02 to 0.61 |
| EVM before and after trim (%) | 5.71 to 5.83, 5.70 to 5.78 | 5.96 to 6.10, 5.96 to 6.02 |

The trim takes the top width from below 30 dBc to 38 to 40 dBc, where the mixer's own feedthrough
sets the rest. At one and two units it gains 0 to 2.5 dB only, because the offsets there come from
the few array units in use and not from the DAC and the diode.

The core run now takes 797 to 862 Newton iterations a sample against 257 for the three code pairs
before, because each sweep's first point and each trim word needs gmin stepping (see the failure
notes on the model bench). Alone on the machine, tt sample 1 took 3.8 s of CPU for the core deck
against 1.4 s, and 1.35 s for the filter deck at four widths against 0.96 s, with `rusage all` and
/usr/bin/time. The trim's part of the Python model, four chains, the frame's envelope and two EVMs,
added about 0.5 s.

## Start-up settling

Every mixer case and the chaincw run start the divider from the operating point. `make
model-settling` runs the mixer deck's circuit without a step for 30 ns at tt (deck settling) and
prints the average of each bias node over the LO output period that ends at each time:

| Node | Operating point | 1 ns | 2 ns | 4.5 ns | 9 ns | 18 ns | 30 ns |
|---|---|---|---|---|---|---|---|
| ibdiv (V) | 0.3886 | 0.3849 | 0.3849 | 0.3855 | 0.3864 | 0.3875 | 0.3882 |
| VLOB (V) | 1.1356 | 1.1417 | 1.1452 | 1.1478 | 1.1458 | 1.1411 | 1.1379 |
| quad gates, common mode (V) | 1.1356 | 1.1794 | 1.1815 | 1.1734 | 1.1627 | 1.1495 | 1.1416 |
| LO buffer outputs, common mode (V) | | 0.8415 | 0.8395 | 0.8369 | 0.8332 | 0.8279 | 0.8254 |
| I quad sources, common mode (V) | | 0.5895 | 0.6263 | 0.6241 | 0.6196 | 0.6142 | 0.6107 |

The operating points are those that ngspice prints at the start of the same run. Two nodes settle
slowly, with time constants of 11 to 14 ns between the columns of the table:

- ibdiv, the divider's bias and the LO termination centre (3.7 pF on the diode). The LO start pumps
  charge out of it through the clock and tail gates, so it falls by about 3.7 mV and recovers towards
  its operating point. It sets both buffer tails, so the LO amplitude and the buffers' common mode
  follow it.
- The quad gate feeds (20 kOhm from VLOB with the 0.6 pF couplings). The gates' average starts about
  45 mV above VLOB and decays back onto it, and VLOB (1.35 pF) is pulled along through the four
  feeds. The quad sources follow the gates.

The gates' decay is the larger one. In the settled state no DC current flows in the gate feeds or in ibdiv's gates, so both nodes return to
their operating points.

Every file that the model reads (the AC responses, the noise densities and the clocked tone) is
checked for the number of points and the first and last abscissa that its deck asked for. The
sweeps are defined once in model/runs.py and written into the decks from there. A file that is
cut off, even at a line end, or that was written by another run fails the bench.

## Agreement with the transistors

The row model_agreement holds the model's tone power against the transistors. A whole-chain run
of a tone period costs about 4 s of CPU a nanosecond, so the comparison is split at the quads,
where the model itself is split:

- The tone deck clocks both DACs at 32 MS/s through the code table (bench/codetable.csv) into
  bbcore, with the mixer quads at rest as load, as in the core and filter decks. The run starts
  from the operating point of the table's last code and clocks two lead codes and one whole
  period of the table, 11 codes or 344 ns. It writes both quad currents on the model's grid of
  32 points a code (0.98 ns), with a largest step of 1 ns.
- The model computes the envelope of the same 11 codes from the DC state of the first one, with
  its code currents, the 32 MS/s hold and its fitted filters.
- Both baseband envelopes go through the model's conversion and driver, and tone_error_db is the
  difference of the wanted line over the last period. The RF part is the same on both sides, so
  this term holds only the codes, the hold and the filter fit.
- cw_error_db is cw_model_dbm less cw_chain_dbm. It holds the conversion, the driver curve and
  the top-level wiring against an independent whole-chain run at static codes.

pout_error_db is the sum of the two terms. It rests on the model's own assumption that the RF
part has no memory across the 4 MHz offsets, so that a baseband error and a carrier error add in
dB.

The lead codes bring the compared period close to the tone's steady state, where a slipped filter
shows in full. Two codes are 62 ns, about four time constants of the slowest fitted pole at tt
(near 10 MHz). A period that starts from rest would carry the start as well, which both sides
share. The tests (`make test`) hold a single 10 MHz pole against its own closed-form response:
with the model's pole at half its frequency the tone error reads between -2.5 and -1 dB, and
within 0.1 dB of what the slip does to the tone's steady state. Note that the opposite slip, a pole
at twice its frequency, moves the tone only 0.3 to 0.7 dB there. At tt the fitted filter costs the
tone only 0.65 dB at 4 MHz (filter_loss_w7_db), so no tone figure can move by 1 dB for a faster
filter.

| Run | tone_error_db | cw_error_db | pout_error_db | Source |
|---|---|---|---|---|
| tt, fitted poles | 0.013 | -0.349 | -0.336 | `make model-convergence` (chosen) |
| tt, fitted poles at half their frequency | -1.421 | -0.349 | -1.770 | `make model-slip` |

The slip is the planted fault tests/faults/model_pole_slip.patch. `make model-slip` copies the
tracked files and the drawn core under build/model/slip, applies the patch there and runs the
nominal bench at tt, so the worktree itself is never patched. With the slipped poles the row fails,
as it must, and the model's EVM reads 6.73% against 5.69%.
The other corners read tone_error_db between 0.002 and 0.030 dB and pout_error_db between -0.42
and +0.13 dB (`signoff sim signoff/elmtx.toml model --corner ss_hot,ss_hot_bcs,ss_cold,ff_cold
--samples 0`).

The tone deck's hold is the DACs' own, so the model's ideal hold is checked with it. The DAC's
clock-to-output delay is not modelled, and shows as a phase of the wanted line only, which the
power comparison does not see.

The model rejects a driver input that goes more than 10% beyond the highest measured amplitude,
because the gain beyond the curve is unknown.

## Run time and convergence

Each run starts its decks as separate ngspice processes, at most three at a time, one thread
each: the filter, the core's codes and every mixer case of a sample, and in the nominal run also the
long mixer cases, the tone deck and chaincw. The mixer cases of one run share the netlist and the
seed, so each draws the same mismatch as the others, and the figures are those of one process to
the last digit (`signoff sim signoff/elmtx.toml model --corner tt --samples 2 -j 1` before and
after the change: irr, lo_leakage and pout_error agree to six digits). At tt the nominal run and two
samples took 2 min 45 s of wall time one deck at a time and 1 min 24 s now, for 5% more CPU time.
signoff reruns a planted fault's samples two at a time, and the processes of each sample then use
the cores that would be idle.

The times and convergence runs in this section were made with the mixer deck of commit 05eec0a,
which fed the divider and the driver from fixed 53 uA sources. The deck now takes both currents
from the bias block, which sets them against a replica rppd. At tt that moves the divider current
from 53.0 to 53.9 uA and changes no setting chosen here. The settling table above is from the
current deck.

The bench runs its decks one after another in one command. The times below are wall times at tt
on 8 cores shared with other work, with two of the bench's runs at a time, which is close to their
CPU time:

| Run | Before (6fa2f15) | Now | Source |
|---|---|---|---|
| nominal, whole bench, tt | 4 min 51 s | 1 min 24 s | `make model` before, `make model-convergence` (chosen) now |
| nominal, whole bench, other corners | not measured | 2 min 28 s to 2 min 57 s | the corner run above |
| core deck, 16 codes | 41 s | 5 to 7 s | the runs of the first row |
| mismatch sample, whole | 40 to 60 s in CI (elmtx architecture, Budgets) | 19 to 23 s | `make model-convergence` (chosen), 3.5 ns cases with the aid |

The nominal run is now within its 3 minutes, with little to spare at ff_cold. Its long mixer cases
went from four of 11 ns at 2 ps to two of 8 ns at 4 ps, with the three short cases giving the
ratios, and the chaincw deck from 16 ns to 8 ns.

The core's codes were the largest saving. Each code was a 20 ps transient after an operating
point held by .ic, which re-read the netlist and stepped gmin every time. The new deck sets the
latches through sources and runs `op` with noopiter, because the direct Newton iteration fails on
the held latches every time and only delays gmin stepping.

A mismatch sample still misses its 15 s of CPU. One tt sample took 23.1 s of user CPU for the
whole command with the short cases at 4.5 ns and no aid, and 24.3 s with the committed 3.5 ns cases
and the aid. Both were measured with /usr/bin/time on sample 1, the command run by hand with that
sample's header, netlist and seed from `signoff sim` (the first from `--corner tt --samples 2 -j 2`
at commit 0f53ff2, the second from the chosen run of `make model-convergence`), and each printed the
same figures as its signoff run. Alone with `ngspice -b`, the mixer deck of the first took 22.6 s,
the core deck 1.8 s and the filter deck 0.7 s. The shorter cases simulate 22% fewer nanoseconds,
but the machine was shared with other work and the two measurements lie within its scatter. The
wall times of the samples, run two at a time, show the saving better: 22 to 28 s with 4.5 ns cases
and the aid (`make model-convergence` at commit 673d710), and 19 to 23 s with 3.5 ns. The fault
phase therefore reruns 80 samples of about 20 to 24 s.

Each short case is a restart of the divider. Without the aid, 2.5 ns read an I/Q gain error 0.15%
higher than 5 ns (`make model-convergence` at commit a1ea627), which moved the 3-sigma image
rejection of four samples by 4.9 dB. The aid is released at 2.4 ns, and 3.5 ns leaves room for the
quad sources to settle and for the two-period window. A larger step only added rejected points.
ngspice starts with the netlist in a fraction of a second, so running all of a sample's decks in
one process would save little, and it was not done. Starting the divider once a sample, with the
three cases one after another in one run, did not give stable ratios (see the failure notes on the
model bench).

The planted Q-side divider slip (tests/faults/div2_q_route_load.patch) still applies and is still
caught on irr with the 3.5 ns cases and the aid. With it, every sample at ss_hot reads 13.0 to 13.3
dBc and the 3-sigma figure of four samples 12.8 dBc, against 28 dBc (`patch -p1` on a copy of the
tracked files and the drawn core under build/, then `signoff sim signoff/elmtx.toml model --corner
ss_hot --samples 4 -j 2` there).

The steps were set from `make model-convergence`, and the lengths checked with it. It runs the bench
at tt with four mismatch samples at the chosen settings, at half of each step (MODEL_STEP_SCALE=0.5,
mixer and tone decks), at a reltol of 1e-5 (MODEL_RELTOL) and at twice each mixer and chaincw length
(MODEL_LENGTH_SCALE=2). It prints the largest difference of each row's figure, over the samples for
irr and lo_leakage and over the nominal run for evm and pout_error, and the change of the 3-sigma
figure over the four samples. Each difference must stay below a tenth of its row's margin in the
last sign-off: 0.36 dB for irr (31.58 against 28 dBc), 0.64 dB for lo_leakage (20.59 against 27 dBc,
unmet), 0.40 points for evm (5.99 against 10%) and 0.057 dB for pout_error (-0.43 against -1 dB).

| Short cases | Setting against the chosen one | irr, 3 sigma | lo_leakage, 3 sigma | evm | pout_error | irr, largest in a sample | lo_leakage, largest in a sample |
|---|---|---|---|---|---|---|---|
| 4.5 ns, no aid (0f53ff2) | half the step | 0.15 dB | 0.14 dB | 0.0001 | 0.002 dB | 0.14 dB | 0.14 dB |
| 4.5 ns, no aid (0f53ff2) | reltol 1e-5 | 0.19 dB | 0.23 dB | 0.0000 | 0.004 dB | 0.20 dB | 0.22 dB |
| 4.5 ns, no aid (0f53ff2) | twice the length | 1.79 dB | 1.13 dB | 0.001 | 0.056 dB | 2.24 dB | 1.05 dB |
| 4.5 ns, aid (673d710) | half the step | 0.08 dB | 0.01 dB | 0.0001 | 0.002 dB | 0.05 dB | 0.02 dB |
| 4.5 ns, aid (673d710) | reltol 1e-5 | 0.07 dB | 0.00 dB | 0.0001 | 0.004 dB | 0.09 dB | 0.02 dB |
| 4.5 ns, aid (673d710) | twice the length | 0.01 dB | 0.06 dB | 0.0005 | 0.049 dB | 0.67 dB | 0.15 dB |
| 3.5 ns, aid (chosen) | half the step | 0.26 dB | 0.00 dB | 0.0005 | 0.002 dB | 0.43 dB | 0.02 dB |
| 3.5 ns, aid (chosen) | reltol 1e-5 | 0.21 dB | 0.00 dB | 0.0004 | 0.004 dB | 0.39 dB | 0.01 dB |
| 3.5 ns, aid (chosen) | twice the length | 0.03 dB | 0.27 dB | 0.0004 | 0.048 dB | 0.54 dB | 0.20 dB |
| | a tenth of the margin | 0.36 dB | 0.64 dB | 0.40 | 0.057 dB | | |

The rows take the 3-sigma figure of irr and lo_leakage, and every setting of the chosen 3.5 ns
cases holds each row's figure within a tenth of its margin. With the chosen cases the four samples
read 47.9 to 52.5 dBc of image rejection and 44.1 dBc at 3 sigma, and the nominal run 68.1 dBc. A
single sample's figure moves by up to 0.54 dB, in samples whose image lies 20 to 25 dB below the
row's limit, where a small change of the I/Q error is a large change in dB. pout_error moves by
0.048 dB with twice the length. It comes from the long cases and the chaincw run, which have no
aid, and is just inside its tenth.

Without the aid, the short cases at 9 ns in place of 4.5 ns moved the mixer's own gain error by
+0.05% to +0.11% in every sample and in the nominal run. This is the start-up settling of ibdiv
and the quad gates (see Start-up settling). With the aid, twice the length still moves the nominal
run's mixer gain error by +0.03% at 4.5 ns and by +0.01% at 3.5 ns, so part of the drift is a
settling that the aid does not reach. It is common to all samples and leaves the 3-sigma figures
within their tenths.

## What the model leaves out

- The DACs' clock-to-output delay. It turns the tone's line by a fraction of a degree and leaves
  its power alone.
- The start-up settling of ibdiv and the quad gates beyond each run's length (see Start-up settling).
- AM-PM and compression beyond the measured driver curve.
- The mixer's own nonlinearity. C_I and C_Q come from steps as large as the tone's peak and are
  used at every level.
- In a mismatch sample, the DAC's and the mirror's departure from a line through three codes.
- Noise in the time domain. ngspice has no periodic noise analysis, so the noise is an estimate
  from .noise at the operating point, and the LO's switching of that noise is not modelled.
- Frequency dependence of the conversion and of the driver across the 4 MHz offsets. Both are
  taken at the carrier.
- Coupling between the paths, beyond what the block runs put into each path's parameters.
- The trim DAC's own nonlinearity. Its transfer is a line through words 0 and 31 at the top width,
  and the other widths scale it with the ratio of their code steps.
- The mixer's feedthrough at the lower widths, which is scaled from the top width with the quads'
  DC current and not simulated there.
- The trim DACs' capacitance at the mirror inputs in the filter, mixer and tone decks.
