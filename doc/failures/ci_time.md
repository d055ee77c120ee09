# CI time failures

The chain and gain benches were brought inside their CPU budget by their step control, as described
in CI time of the chain and gain benches. The attempts below failed on the way and are not in the
committed decks.

## Gear at the longer step

Gear with reltol 1e-3 and a 10 ps maximum step was the first choice for the chain, since it removed
the rejected points. At that step it lowered the output line against a run at half the step by
about the whole pout tolerance, because gear both detunes and damps the Q = 10 tank. The trapezoidal
rule at the same step stays well inside the tolerance, so both benches use it.

## Shorter settling of the chain

The DAC flip-flops were started from the first code with `.ic`, as in the gain bench, so that the
settling ahead of the window could be shortened. The wanted line settled within a few tens of
nanoseconds, but the image, LO and counter-IM3 lines were still moving when the window started at
100 ns, and a shorter settling moved the image and counter-IM3 lines by more than their convergence
tolerance. The chain keeps its start from the operating point and its 100 ns of settling.

## Shorter settling of the gain bench

The top setting's output level still creeps up after 10 ns, faster than at any other setting, so a shorter settling lowers the top step (step9, the smallest step) and the span. We
keep the 10 ns of settling and shorten the window instead, from 24 to 12 carrier periods, which
moves the steps much less.

## Longer step of the gain bench

A 25 ps maximum step with reltol 1e-3 saved nothing over 20 ps, because the step was then set by
the truncation error and many points were rejected. At reltol 2e-3 and 20 ps almost no point is
rejected.
