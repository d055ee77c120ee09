# CI time failures

The chain and gain benches were brought inside their CPU budget by their step control, as described
in CI time of the chain and gain benches. The failures below were met on the way. Only the first
changed a committed deck.

## Metastable DAC latches at the chain's operating point

The chain started its DAC flip-flops from the operating point, where they are bistable. With gear,
reltol 1e-4 and the default solver every slave came up at code 15 (bench/chain.spice as of 51f3d17).
With the trapezoidal rule, reltol 1e-3 and KLU three I slaves came up at 0.62 V, between the rails,
and the Q slaves at code 0 (as of 7d72335). The codes before the first clock edge differ, and the
window still carries the start, so at tt the image line moved from 48.50 to 46.25 dBc and the
counter-IM3 line from 51.27 to 54.18 dBc, while pout moved by 0.008 dB. The chain now starts every
slave from the first code with `.ic`, as the gain bench does, so the start no longer follows the
solver.

## Gear at the longer step

Gear with reltol 1e-3 and a 10 ps maximum step was the first choice for the chain, since it removed
the rejected points. At that step it lowered the output line against a run at half the step by
about the whole pout tolerance, because gear both detunes and damps the Q = 10 tank. The trapezoidal
rule at the same step stays well inside the tolerance, so both benches use it.

## Shorter settling of the chain

With the DAC flip-flops started from the first code, the settling ahead of the window was to be
shortened. The wanted line settled within a few tens of nanoseconds, but the image, LO and
counter-IM3 lines were still moving when the window started at 100 ns, and a shorter settling moved
the image and counter-IM3 lines by more than their convergence tolerance. The chain keeps its 100 ns
of settling.

## Shorter settling of the gain bench

The top setting's output level still creeps up after 10 ns, faster than at any other setting, so a
shorter settling lowers the top step (step9) and the span. We keep the 10 ns of settling and shorten
the window instead, from 24 to 12 carrier periods, which moves the steps much less.

## Longer step of the gain bench

A 25 ps maximum step with reltol 1e-3 saved nothing over 20 ps, because the step was then set by
the truncation error and many points were rejected. At reltol 2e-3 and 20 ps almost no point is
rejected.
