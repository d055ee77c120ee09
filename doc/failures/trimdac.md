# Trim DAC design failures

The trim DAC is a sign-magnitude current DAC with one PMOS source a bit, gated from VBP, and three
switches a bit that steer its current into OUTP, OUTN or a dump at VSS.

## Narrow sources spread the LSB over the corners

The first bit sources were 0.5u/7.5u fingers, sized so that a finger copies 0.4 uA from the
6u/3u DAC unit's gate. The narrow, long finger does not scale with W/L in the same way at every
corner, and the LSB came out at 0.388 uA at ss_hot and 0.470 uA at ff_cold, 20% apart and
within 0.03 uA of the 0.5 uA limit before mismatch. We moved to 1u/14u fingers, which track the
DAC unit more closely (0.391 to 0.446 uA without mismatch), at about four times the source area.

## Operating point put the DAC latches in the wrong state

The trimdac bench holds the two dac4 instances at code 8 with CK low, where each slave latch is
bistable. With a nodeset on the slave nodes, the first operating point of the first bench came out
with the I diode at 0.507 V and the Q minus diode at 0.346 V, a state other than code 8, and the
latches moved to code 8 at the next point. We replaced the nodesets by 10 kOhm ties from each slave
node to its held level in the bench. In the right state they carry no current.

## Code sweep fell back on gmin stepping

The first bench stepped the codes with one dc sweep. With mismatch, a bit that turns on often
failed to converge from the previous point within any iteration limit (50 to 400 were tried) and
fell back on gmin stepping, which took a sample to about 2000 Newton iterations and 5.4 s. Bits
turning off converged in about 20 iterations. In a small scratch deck of one trimdac, gates
modelled as ideal sources cut the failures from six to one, so the cause lies in the logic chain
from the pin to the switch gates, which Newton flips about one stage an iteration. An operating
point from scratch for each code, with noopiter so that gmin stepping starts at once, takes about
90 iterations and gives the same figures. The bench now runs nine of them and a tenth with EN low.

## Per-device noise could not be read

The first plan split the .noise result by device. ngspice reports integrated contributions of
1e9 V and more for the OSDI transistors, whose squares do not add up to the total, so they cannot
be used. The trimnoise bench instead runs .noise twice, with the trim at code 0 (every bit in the
dump) and at +31, and takes the trim DAC's share as the difference of the two totals. A total
that does not grow is printed as a failing ratio.
