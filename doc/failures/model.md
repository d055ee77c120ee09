# Model bench failures

The model bench runs its block decks (model/decks) through the sign-off netlists at every corner and
mismatch sample, then fits the Python model to what they print (doc/model.md). The failures below
were met while the bench was brought up with `signoff sim signoff/elmtx.toml model --corner CORNER`.
The first versions of the decks named here were not kept, so their readings are described and
not quoted.

## Codes that had not settled

The first core deck clocked a binary count through both DACs in one transient and averaged the quad
currents at the end of each code. At 250 ns a code the transfer was symmetric about mid-scale, but
at 100 ns a code every code above 0 read low by about a hundredth of a code, so something slower
than the filter was still moving. Either length cost about a minute, most of it in the small steps
after the clock and data edges.

We dropped the transient. The committed deck holds the DAC clock low and sets each DAC slave latch
with .ic for the operating point of each code pair, so every code is a settled DC solution. Each
code still re-reads the netlist, which is why a mismatch sample takes three code pairs only.

## Latch states lost at the operating point

The CW run of the whole chain first steered the DAC slave latches with .nodeset. The operating
point ignored them, every latch came up at 1, and the chain ran at codes 15 and 15 instead of the
14 and 7 asked for, about 3 dB above the model. .ic holds the nodes while the operating point is
solved, and the latches then keep the codes over the run (model/decks/chaincw.spice).

## Mixer cases that disagreed with themselves

We tried to take the mixer's conversions from the DACs at static code pairs, (7, 8), (14, 8) and
(7, 15), which would have put the DAC mismatch into the same run. With no mismatch this read an
I/Q gain error near half a percent and a phase error near 0.4 degrees, about ten times what DC
steps read. The I and Q cases differ by 7 and 7.5 codes and leave the other path half a code off
mid-scale, so the chain's own compression between them reads as an I/Q error. The run was also
twice as slow, with the bias and both DACs in every time step. The committed mixer deck uses DC
steps of equal size at the diodes, as the mixmc bench does, and the DAC comes from the core deck.

## Divider start taken for a quadrature error

A first check refused any case whose Q line was more than 20 degrees from quadrature, to catch a
divider that started in the other state. The planted Q-side slip (tests/faults/div2_q_route_load.patch)
gives about -20 degrees and more, so the check failed the run instead of printing the image. Each
case now reads the divider's output phase itself, and only a case more than 45 degrees from the
first fails.

## Sample failed on a solver warning

In the first `bash .ci/run` with the model (commit 19b5133), one ss_hot sample's core run printed "singular matrix" on
its way to an operating point that dynamic gmin stepping then reached, and the bench took the
warning for a failure. A failed sample fails its row. The bench now fails on errors, time steps
too small and a transient operating point, and reads a warning that the solver recovered from as
a warning.

## Image rejection with the test signal's own image

The first bench took irr from the image line of the code table's tone. That tone has an image of
its own from the 4-bit quantisation, 47.2 dBc at the codes, which is a property of the test signal.
Added to the mismatch image, it spread the samples and pulled the 3-sigma figure to about 28 dBc
at ss_hot in that run. irr is now the modulator's image rejection from its I/Q gain and phase error at 4 MHz,
as the specification's row asks, and the tone's line is printed apart (tone_image_dbc).

## A stretch row listed under signoff's own key

The unmet LO-leakage stretch row was first listed in signoff/pending as elmtx:spec:lo_leakage.
signoff gates no stretch row, so it found nothing failing under that key and failed the spec
check for the listing itself, in the second `bash .ci/run` with the model (commit bd8f652, stopped
once the spec group had reported). The row now stands under the project's own key,
lo_leakage_stretch.

## Tone peak misread in the mixmc bench

The mixmc bench called its 70 uA step the code table's tone peak. A code moves 20 uA of
differential DAC current, so the peak of 6.96 codes is 139 uA, and 70 uA is half of it. The
model's mixer deck steps 140 uA, and the comments in bench/mixmc.spice and doc/mismatch_runs.md
now say so. The mixmc figures themselves were not rerun.

## Agreement that never saw the filter

model_agreement compared the model's CW power at static codes (14, 7) with a 16 ns CW run of the
whole chain. Both sides were at nearly the same operating point, and neither passed through the
filter, the hold or the code table, so a filter fitted with its poles at half their frequency
moved the model's tone by more than 1.5 dB and left the figure where it was. The figure now adds
the tone's error from a clocked baseband run (the tone deck) to the CW error, as described in the
model's notes under "Agreement with the transistors".

## A file cut at a line end

The reader refused a file that ended in the middle of a line, but a file cut after a whole line
was read, and the filter fit then extrapolated from the points that were left. Every file is now
checked for the point count and span that its deck asked for (tests/cases/ac_cut_at_line_end.txt
holds 11 of 17 points and must fail).

## Short mixer cases that had not settled

To cut a mismatch sample's time, the three short mixer cases were first run for 2.5 ns at a 5 ps
step and read over two periods (commit a1ea627). `make model-convergence` failed that setting on
image rejection. Half the step moved the 3-sigma figure of four samples at tt by 0.63 dB and a
reltol of 1e-5 by 0.49 dB, against a tenth of the row's margin of 0.36 dB. Twice the length moved
it by 4.9 dB, because the nominal run's I/Q gain error still read 0.15% high at 2.5 ns. The cases
are back at 4.5 ns and 3 ps, read over the last two periods.

## Mixer cases still settling at 4.5 ns

The same target then ran the short cases at 4.5 ns against 9 ns. The mixer's own I/Q gain error
moved by +0.05% to +0.11% in every run, the nominal one included, so the cause is a slow settling
of the divider, mixer and driver together and not a mismatch. It moved the 3-sigma image
rejection of four samples by 1.8 dB. `make model-settling` later found the two slow nodes, ibdiv
and the quad gate feeds, with 11 to 14 ns (the model's notes, "Start-up settling"). The short cases
now carry a start-up aid that brings both to their settled values by 2.4 ns, and they run for
3.5 ns. The figures are in the model's notes under "Run time and convergence".

## Start-up aid that loaded the LO

The first aid pulled each quad gate onto VLOB through 100 ohm and held ibdiv from the start of
the run. Through the 0.6 pF couplings the pull loaded the LO buffers, so the swing collapsed while
it was on, and the gates kept a differential offset of their own when it was released. Holding
ibdiv from the start also delayed the divider's start until the hold was released. The aid now
begins after the divider runs and pulls only the gates' common mode, which carries no LO
fundamental.

## Ratio cases after a single divider start

To bring a mismatch sample to 15 s, the three short cases were run in one transient after a single
divider start, with the quad current steps drawn by bench current sources between the
transconductor drains on the core's side of the sense sources. Three things failed it:

- The quad sources took most of a nanosecond to settle after each step, not tens of picoseconds,
  because each step moves them by tens of millivolts on their 1 pF capacitors.
- The conversion common to both paths kept drifting after the start-up aid, and the I and Q
  windows lie at different times in one run, so the drift read as an I/Q gain error.
- Repeated cycles of the three cases in one run gave I/Q gain errors that scattered from cycle to
  cycle by several times what a tenth of the irr margin allows, even with a nanosecond of settling
  per case. Windows at whole LO output
  periods and an I case on each side of the Q case reduced the scatter but did not remove it.

Three restarts keep every case at the same time after its start, so the common drift cancels in the
ratios. The trial decks were not kept, so their readings are described and not quoted.

## Code and trim steps in one DC sweep

To read the trim words and the widths cheaply, we first put every point of the core run into one DC
sweep, with each pin following the sweep variable through a pwl source. Of 19 points at tt, 15 fell
back to gmin stepping, and the run took 3132 iterations against 257 for the three operating points
before. Newton from the point before fails on a code step and on a trim word step, even with the
pins ramped in steps of a tenth, with itl2 at 300 or with rshunt. A step of the width pins alone
converges directly. The deck now runs each code pair and trim word as its own operating point, and
sweeps only the widths.

## Untrimmed leak from three codes

The mismatch sample's line through codes 1, 7 and 14 (I) and 14, 8 and 1 (Q) weighted the DAC's
most significant step by a third, where the code table's tone weights it by a half. Sample 1 at tt
read 44.7 dBc of LO leakage from three codes and 56.4 dBc from four (1, 7, 8 and 14), with the trim
DACs at word 0, which add no current in a DAC with a zero code. The samples now take four codes,
because the search needs codes 7 and 8 of both paths anyway.
