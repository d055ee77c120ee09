# div2 design failures

The divider is a pair of tail-less CML latches. The LO is AC-coupled onto the clock devices, which
are the latch tails, and the 50 ohm terminations return to the bias diode, so the clock gates sit at
the diode voltage. Two CML buffers with mirrored tails drive the mixer's LO network.

## Latch gain too low in the first cut

The first cut ran each latch at about 0.2 mA a side into 590 ohm, a regenerative gain near 1. The
latch outputs were dominated by LO feedthrough, and the divider needed more than 8 ns to leave its
balanced operating point. We widened the clock devices, raised the latch pairs to 6 um and the loads
to 840 ohm, and the latch now regenerates by about 500 times per output period.

## I/Q phase spread from the clock devices

With 16/0.13 um clock devices the phase error had a sigma of about 0.65 degrees at tt, twice the
0.33 degree budget. Runs with mismatch switched on for one device group at a time showed the clock
devices at 0.45 degrees and the latch loads at 0.22 degrees, every other group under 0.1. In a
tail-less latch the clock devices decide when each latch starts to track, so their threshold
mismatch moves the master and slave edges directly. We made them 36/0.39 um, which multiplies the
area by almost seven and keeps the LO-pumped current near its old value, and made the latch loads
2 by 6 um. The sigma is now 0.24 degrees at tt over the row's 16 samples, and 0.24 to 0.26 degrees
at the other three corners over 16 seeds of our own.

## Swing short at the hot corners

With the planned two-switch load the quad gates saw 0.59 V peak differential at ss_hot, under the
0.6 V target. The clock devices' current is set by the LO peak rather than by the mirror, so it drops
by about a fifth when hot, the latch swing drops with it and the buffers no longer switch fully.
The mixer cell then turned out heavier than planned (24 um switches), and the ff, 85 C, 1.14 V
crossing read 0.58 V. We raised the latch loads to 840 ohm and the buffer loads to 530 ohm and
widened the buffer pairs to 16 um, so they switch on less input. The worst case is now 0.61 V at
that crossing, at 4.6 mA from the supply at tt.

## Termination drift with temperature

The terminations were first rsil, which read 34 ohm at ff_cold against 50 ohm at tt. We changed them
to 10 um wide rppd, which stays within 46 to 54 ohm over the corners.

## Start-up on solver rounding

A perfectly symmetric divider starts only from numerical rounding, about 1e-13 V, and took 2.0 ns
at tt. That depends on the solver rather than on the circuit. The first fix made one master load
0.2% long, which put a simulation aid into the product. The loads are equal again, and the start-up
and phase benches instead inject 2 uA for 200 ps into one master output at t = 0. The divider then
reaches full swing within 0.82 ns at tt, ss_hot and ss_cold and within 0.41 ns at ff_cold
(`signoff sim signoff/elmtx.toml divstart --corner CORNER`).

## Phase bench reading noise

With the divider stalled, the phase bench still found zero crossings in the microvolt noise at the
outputs and printed 55 degrees, and a failed crossing measure would have kept the previous
crossing's value. Each crossing is now cleared before its measure, and the bench prints no figure
when a crossing is missing or either output stays under 0.2 V.
