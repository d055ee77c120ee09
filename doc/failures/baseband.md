# Baseband design failures

## DAC switches saturated by their body effect

In the first cut the current switches were 0.13 um PMOS with their bodies at VDD. With the
switch source near 0.8 V the body effect raised the threshold so far that the on switch ran in
saturation and dropped 0.35 V at 64 uA. The bit units were pushed toward triode and gave 8.1 uA
against 9.2 uA from the standing units, which had no switch. We tied the well of each switch pair
to its own source node, doubled the widths (1 um for each 8 uA) and gave the standing units an
always-on switch of the same kind, so that every unit sees the same drain voltage. With the 9 uA
unit of the current design the bit-3 switch drops 0.12 V at ss_hot and 0.18 V at ss_cold at the
highest code (Baseband runs, Operating point).

## Slow filter left its start-up transient in the window

The first filter (1 kOhm, 1.35 pF, 1 kOhm, 2.7 pF on 40u/3.3u units) had a dominant time constant
of 36 ns. The latches start from their operating point near mid-scale and the tone starts at the
first clock edge, so at 100 ns the error was still 4% of the tone. The coherent window then read
-38.5 dBc of image and -42.5 dBc at -3fBB at tt, while the same circuit settled for 600 ns read
-104 dBc and -53.6 dBc. We lowered the filter to 700 ohm, 0.29 pF, 700 ohm, 0.7 pF and the unit
to 34u/2.8u, which brought the time constant to about 20 ns at tt. With the 8 uA unit and the
code table of that time, the price was a smaller loss at 4 MHz (0.5 to 1.3 dB), less
attenuation of the 28 MHz image (8 to 11 dB below the tone), and a -3fBB line about 5 dB higher
when fully settled (-48.7 against -53.6 dBc at tt), because the faster filter attenuates both the
code table's own -3fBB line and the mirror's distortion less. R1 and R2 are now 500 ohm. The
current figures are in Baseband runs (Filter and -3fBB line), where ss_hot still carries
start-up transient into the window.

## Quad stand-in biased too low

The two-switch stand-in for the mixer with its gates at 0.9 V held the transconductor drains at
0.23 V, so the output units ran in triode. We replaced it by the mixer cell itself, with its own
gate bias and the LO at rest.

## Transconductor in triode at the top code

With the mixer cell's first quad gate bias (0.8 VDD) and the LO at rest, the quad sources sat at
0.29 V at tt, 0.24 V at ss_hot and 0.19 V at ss_cold at the top code (1.28 mA a drain). The
output units need Vdsat + 0.1 V, which is 0.31 V at ss_cold and 0.40 V at ss_hot. The -3fBB line
fell to -36.3 dBc at ss_hot and -41.5 dBc at ss_cold. The units cannot lower their Vdsat without
losing the diode's 0.1 V of overdrive at 40 uA, so the fix had to come from the quad gate bias.
With the gates at 0.94 VDD and the 8 uA unit of that time, the quad sources sat at 0.30 V
(ss_cold) and 0.34 V (ss_hot), and the line came back to -48.5 and -43.1 dBc, with 0.091 V and
0.036 V above Vdsat.

The 9 uA unit raised the top code to 1.42 mA a drain at both ss corners of the bench. The
operating-point runs (Baseband runs, Operating point) now give quad sources at 0.287 V
(ss_cold) and 0.328 V (ss_hot), and 0.069 V and 0.009 V above Vdsat, so the margin is smaller
than before and the 0.1 V rule is still not met.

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
