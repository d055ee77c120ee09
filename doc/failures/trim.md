# Start-up trim and standby design failures

The trim is spread over the bias block (EN and LOEN), the mixer's hold switches, two trim DACs, the
trim comparator and lotrim. The notes below are the failures met while joining them, each with its
cause and fix. The trim DAC's, comparator's and lotrim's own failures are in their notes.

## Clock-rate 7/8 pattern left 3 LSB in the chop difference

The first lotrim drove the tested path's codes 7 and 8 on alternate clock cycles, with the phase
inverted in state B, so that the 16 MHz ripple would cancel in the difference of two synchronous
samples. A first version of the decision-pair bench (bench/trimpair.spice with that pattern, at tt,
a version that was not kept, so its figures are not reproducible from the tree) showed about 10 mV of ripple at MOP
and MON at both sampling instants, and the difference of the comparator's two samples came out
3.1 trim LSB off the difference of the two states' means. The comparator sees MOP and MON through
its input switches and 7 pF sampling capacitors. While AZ is high the capacitors' far plates sit on
the zeroed first stage, which gives about 14 ns of low-pass, and in the compare phase they float,
which gives almost none, so the ripple is filtered differently at the two samples and does not
cancel. Read at MOP and MON directly, the same run gave 0.56 LSB.

We now hold the tested path at code 8 through state A and at code 7 through state B. The chop
inverts the path, so the difference still reads the mean of the two codes, and with no ripple in
either state the same bench reads 0.003 LSB. The code step at the start of state B settles with the
filter (about 16 ns) long before the sample 8 cycles later.

## Search ended up to one LSB off

With the search trying each trial level in both chop states, the kept level was the last one that
the offset still exceeded, so up to one LSB (0.27% of full scale) remained, above the 0.2% that the
plan allows for quantisation and comparator together. The trim DAC now has a half unit, always
steered by the sign, so its levels are (m + 1/2) LSB with no zero code, and lotrim holds the level
one LSB below the trial in state B. The difference then tests the integer between the two levels,
and the kept level ends within half an LSB. The lotrim bench's cases and the search deck at tt with
four mismatch samples agree: the residual is within 0.12% of full scale.

## Bias NAND node left the search without a direct solution

Every operating point of the search deck fell back on gmin stepping, 270 Newton iterations each.
The NAND that holds IBDIV and IBDRV at VSS had LOEN on its lower device, so with EN high and LOEN
low its middle node sat between an on device and an off one, one threshold under VDD and held by
leakage alone. Putting LOEN on the upper device ties that node to VSS in trim mode. The bias loop
and the comparator's zeroed gates still need hints (.nodeset in the search deck, from the tt
operating point), and with them each point converges directly in about 63 iterations.

## DC sweeps ignore the hints

A first search deck took each decision as one DC sweep of the chop state, so that the second point
would start from the first. The first point of every sweep went to gmin stepping, because a DC
sweep does not use .nodeset. Two operating points a decision, each with the hints, cost less.

## A control vector named after a node

The search's loop counter was called `tested`, which is also a node of the deck. After each
operating point the node's voltage (8 V, the code) took the counter's place, so the Q path was
searched with the I path's pins. The counter is now `path_index`.

## Bias loop held itself on in standby

The first standby run (a bias block that was not kept) read 6.3 uA at tt, all of it in the bias
block. With the reference path open,
SENSE settled at 0.24 V on leakage, which let XME pull FEED to 0.83 V, and every PMOS copy of FEED
then sourced a few uA. FEED and IBP are now pulled to VDD and SENSE to VSS while EN is low, and the
standby current at tt fell to 0.39 uA.

## Standby leakage at ff, 85 C

At ff, 85 C and 1.26 V with low R and C the first standby run read 18.7 uA against 10 uA. The divider
drew 9.4 uA and the driver 7.7 uA, the subthreshold current of their wide tails at zero gate voltage
(2 x 360 um in the divider buffers, 1.2 mm in the driver) with the rest of each stack on. The driver
now holds its pair's gates at VSS while EN is low, which took the run to 12.1 uA in a copy of the
tree that was not kept, and the divider's
latch and buffer loads hang from an 800 um PMOS header that EN switches off. The standby bench then
reads 4.8 uA at ff, 85 C and 0.11 uA at tt. The header drops about 9 mV in operation, which moves
only the common mode of the divider's AC-coupled outputs.
