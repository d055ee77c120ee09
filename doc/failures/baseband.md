# Baseband design failures

## DAC switches saturated by their body effect

In the first cut the current switches were 0.13 um PMOS with their bodies at VDD. With the
switch source near 0.8 V the body effect raised the threshold so far that the on switch ran in
saturation, and the bit units were pushed toward triode and gave less current than the standing
units, which had no switch. We tied the well of each switch pair to its own source node, doubled
the widths (1 um for each 8 uA) and gave the standing units an always-on switch of the same kind,
so that every unit sees the same drain voltage. The bit-3 switch now drops 0.12 V at ss_hot and
0.18 V at ss_cold at the highest code (Baseband runs, Operating point).

## Slow filter left its start-up transient in the window

The first filter (1 kOhm, 1.35 pF, 1 kOhm, 2.7 pF on 40u/3.3u units) had a dominant time constant
of 36 ns. The latches start from their operating point near mid-scale and the tone starts at the
first clock edge, so at 100 ns a few percent of the start-up error was still in the coherent
window, and the image and -3fBB lines read far higher than in the same circuit settled for longer.
We lowered the filter to 700 ohm, 0.29 pF, 700 ohm, 0.7 pF and the unit to 34u/2.8u, which
brought the time constant to about 20 ns at tt, and later R1 and R2 to 500 ohm. The price is a
-3fBB line that is higher when fully settled, because the faster filter attenuates both the code
table's own -3fBB line and the mirror's distortion less. Those early runs were scratch decks and
their figures are not kept. The current figures are in Baseband runs (Filter and -3fBB line),
where ss_hot still carries start-up transient into the window.

## Quad stand-in biased too low

The two-switch stand-in for the mixer with its gates at 0.9 V held the transconductor drains at
0.23 V, so the output units ran in triode. We replaced it by the mixer cell itself, with its own
gate bias and the LO at rest.

## Transconductor in triode at the top code

With the mixer cell's first quad gate bias (0.8 VDD) and the LO at rest, the quad sources sat
below the output units' Vdsat plus 0.1 V at the top code at every corner, and the -3fBB line rose
at the slow corners. The units cannot lower their Vdsat without losing the diode's 0.1 V of
overdrive at its lowest current, so the fix had to come from the quad gate bias, which went to
0.94 VDD and later 0.95 VDD. Those runs were scratch decks and their figures are not kept. With the
LO at rest the units now keep 0.028 V (ss_hot) to 0.270 V (ff_cold) above Vdsat at the highest
code (bbop, Baseband runs, Operating point). That state holds both switches of each pair at the
crossing for good, so it is the worst case of a switching cycle.

With the LO running the quad sources swing at 2fLO. At ss_hot the probe bench arraycw, on the
mixer of that time, read the I plus source between 0.363 and 0.481 V and the units 0.043 V above
Vdsat at the dips. The mixer now holds each quad source with 1 pF and biases the
quad gates at 0.95 VDD (Mixer and chain design failures, Quad sources dipping at the LO
crossings). The chain reads 0.238 V (tt), 0.098 V (ss_hot), 0.184 V (ss_cold) and 0.368 V
(ff_cold) above Vdsat at the top code, so ss_hot stays 2 mV short of the rule.

## Waveform file not readable by the spectrum script

The first bbline deck wrote pairs of time and value columns from 100 ns on. The spectrum script
needs one time column, named columns (i_oip, i_oin, i_oqp, i_oqn) and a run from 0, and it takes
the last whole 250 ns window itself. The deck now runs from 0 to 350 ns and writes with
wr_singlescale and wr_vecnames.
