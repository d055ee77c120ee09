# Model bench failures

The model bench runs its block decks (model/decks) through the sign-off netlists at every corner and
mismatch sample, then fits the Python model to what they print (doc/model.md). Each failure below was
met while the bench was brought up with `signoff sim signoff/elmtx.toml model --corner CORNER`.

## Codes that had not settled

The first core deck clocked a binary count through both DACs in one transient and averaged the quad
currents at the end of each code. With 250 ns a code the transfer came out symmetric about
mid-scale to 0.001 uA at tt. With 100 ns a code, to save time, every code above 0 read about 1.7 uA
low (1% of a code). Something slower than the filter's 16 ns time constant was still moving. The
transient also cost 60 to 70 s at either length, most of it in the small steps after the clock and
data edges.

We dropped the transient. The deck now holds the DAC clock low and sets each DAC slave latch with
.ic for the operating point of each code pair, so every code is a settled DC solution. The sixteen
codes gave the 250 ns transient's currents to 0.0002 uA at tt, in about 50 s, because each code still
re-reads the netlist.

## Latch states lost at the operating point

The CW run of the whole chain first steered the DAC slave latches with .nodeset. The operating
point ignored them, and every latch came up at 1, so the chain ran at codes 15 and 15 and read
+2.31 dBm against -0.70 dBm for the codes asked for (14 and 7). .ic holds the nodes while the
operating point is solved, and the latches then kept the codes over the run.

## Mixer cases that disagreed with themselves

A mismatch sample needs the mixer's conversions, so we tried to take them from the DACs at static
code pairs, (7, 8), (14, 8) and (7, 15), which would have given the DAC mismatch in the same run. At
tt with no mismatch this read a Q-over-I gain error of -0.45% and a phase error of -0.39 degrees,
where the DC-step deck (as in mixmc) reads -0.08% and 0.01 degrees. The I and Q cases differ by
7 and 7.5 codes and leave the other path half a code off mid-scale, and the chain's own
compression between them reads as an I/Q error. The run was also twice as slow (150 s against
72 s), with the bias and both DACs in every time step. We went back to DC steps of equal size at the
diodes and took the DAC from three code pairs of the core deck, (1, 14), (7, 8) and (14, 1).

## Divider start in a quadrature check

A first check refused any case whose Q line was more than 20 degrees from quadrature, to catch a
divider that started in the other state. The planted Q-side slip gives -18 to -26 degrees, so the
check failed the run instead of printing the image. Each case now reads the divider's output phase
itself, and only a case more than 45 degrees from the first fails.
