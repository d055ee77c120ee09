# Trim comparator design failures

The comparator is a four-stage auto-zeroed preamplifier behind sampling capacitors on MOP and MON,
a StrongARM latch and a set-reset latch (Trim comparator). These are the failures met on the way.

## Held decision shifted the trip point

The first version drove a NAND set-reset latch straight from the StrongARM outputs. With no
mismatch the trip point sat 61 uV from zero and did not move with the static input difference.
The held state loaded the two latch outputs unequally, so the latch leaned towards the previous
decision. Inverters now isolate the latch outputs, which drive a NOR set-reset latch, and the trip
point with no mismatch is within the 3 uV resolution of the search.

## Latch offset through too little gain

With three stages and a 2u/0.5u latch pair, the mismatch offset at tt was 50 uV rms. A latch pair
of 8u/1u brought it to 23 uV. At ss_hot_bcs the gain of three stages fell to 80, and the residual
missed its 0.25 mV limit (0.29 mV). A fourth stage raised the gain to 290 at that corner.

## Zeroing switches off at ss_cold

The zeroing switches were PMOS in wells at VDD, closing each gate onto its drain near VDD - 0.4 V.
At ss_cold those of stages 2 and 3 measured 230 kOhm, so the coupling capacitors did not charge
within the 250 ns of AZ and the offsets of the early stages leaked through (70 uV rms). The loads
were rhigh, whose drop rose from 0.41 V at tt to 0.51 V at ss_cold. The switches now sit in wells
tied to the drains, those of stages 2 to 4 are 1 um wide, and the loads are rppd. They measure
6.7 kOhm at ss_cold.

## Input switch noise

A 2 um input switch gave about 8 nV/rtHz a side at the input at tt, more than the first stage. The
switch resistance is in series with the floating gate in the compare phase, so its noise is not
filtered. The switch is now 8 um, which adds about 2 fF more at MOP and MON (6.6 fF and 0.066 dB
in all at ss_cold). The noise band was also narrowed to a 1.2 MHz pole in the second stage.

## Noise operating point

The compare-phase noise analysis needs an operating point with the gates floating. Anchors of
1 TOhm from each gate to its drain let the gate leakage and the current tolerance move the gates by
volts at the hot corners, and 1 GOhm left one ss_hot_bcs sample without an operating point. Both
gave absurd noise figures without an ngspice error. The anchors are now 100 MOhm, which lowers the
gain at 100 kHz by about 3% and so overstates the noise slightly. The search opens them, and the
deck stops with an error when the gain it reads is implausible.
