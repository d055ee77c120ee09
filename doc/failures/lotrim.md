# lotrim design failures

lotrim is a sequencer and a SAR register behind a two-flop EN synchroniser, and elmtx_ctl holds it
with txctl and the muxes that force the gain setting and the DAC codes during the search.

## Comparator model blind to the pattern's phase

To see what the testbench catches, we ran it on copies of lotrim with one slip each. AZ falling a
cycle late, LATCH a cycle early, the settling one cycle short, the Q chop states exchanged and the
inverted keep of the planted fault each moved the search results or the pin checks, from 408 to
9,294 failed checks. The 7/8 pattern with its phase inverted moved no search result, because the
behavioural comparator's ripple cancels whenever the two sampled codes are opposite, whichever
state has which. Only the pin checks caught it, with 6,456 failures. A pattern that ran on through
the chop would have left the ripple in the difference, and the result check would then have seen
it. We kept the comparator model as it is, and the pin checks are what hold the pattern's phase to
the conventions. The clock-rate pattern was later replaced by code 8 through state A
and code 7 through state B (Start-up trim and standby design failures), and the pin checks now
hold that.

## Icarus sensitivity warnings

The first RTL read the sign bit of the working code and the low bit of the cycle count inside
always_comb blocks, and Icarus warned that it cannot make such a process sensitive to one bit of
a vector. The sign bits and the pattern bit are now continuous assignments, and the testbenches
compile without a warning.
