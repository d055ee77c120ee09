# Trim comparator

The trim comparator decides, once per decision of the start-up trim, whether the mixer output
difference V(MOP) - V(MON) at the end of chop state A is above its value at the end of state B.
It is a four-stage auto-zeroed preamplifier behind 7 pF sampling capacitors, a StrongARM latch and
a set-reset latch that holds the result. Its EN pin is tied to TRIM at the top level, so it draws
no current and is isolated from the mixer output in normal operation and in standby.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VBP | input | DAC source gate from the bias block; one 6u/3u PMOS copies 10 uA |
| MOP, MON | input | mixer output |
| EN | input | 1 = operating, 0 = off with OUT low |
| AZ | input | 1 = zero the stages and sample state A (c = 0 to 7) |
| LATCH | input | rising edge decides (start of c = 16) |
| OUT | output | 1 when state A was above state B, held until the next rising edge of LATCH |

## Operation

While AZ is high, each stage has its gates closed onto its own drains, so every coupling capacitor
stores the output of the stage ahead of it together with the offset of the stage behind it. The
sampling capacitors store state A in the same way. When AZ falls the gates float, and the stages
amplify the change at the input, which is state B minus state A. Everything that is common to the
two states cancels: the load mismatch of the mixer, the held path's current and the offsets of the
stages. The latch offset is divided by the gain of the four stages, 290 to 2200 over the corners.

The first stage runs at 80 uA for its noise and the others at 10 uA, all copied from VBP through
one NMOS diode. The loads are rppd, because rhigh moved the stage levels by 0.1 V over the corners.
Capacitors across the stage outputs set a pole of 1.2 MHz in the second stage and 5 MHz in the
others, which limits the noise and still settles within the 250 ns of state B. The total current
is about 122 uA at tt while EN is high.

The input switches are 8 um PMOS, because the inputs sit 0.3 to 0.45 V below VDD. In the compare
phase their resistance is in series with the floating gates, so their thermal noise reaches the
input in full, and they are the largest noise source. Wider switches would add more capacitance
at MOP and MON. With EN low the switches are open, the capacitor plates are pulled to VDD, the
tail diode is held at VSS and the latch clock is gated off.

## Verification

bench/comparator.spice feeds the comparator through 185 ohm a side with the driver's input
coupling as load, and drives AZ and LATCH for one decision of 17 cycles at 32 MHz. The previous
decision's state B is 5 mV away from state A, so the zero phase must track a step. A binary
search of nine decisions finds the CDS difference at which OUT flips (3 uV resolution). The noise
is an estimate: two .noise analyses give the noise frozen on the sampling capacitors at the end of
AZ, and the compare-phase noise at the latch input referred to the input and weighted by the CDS
(4 sin^2(pi f T) with T = 250 ns). Their root-sum-square scales one seeded Gaussian draw a run,
which is added to the input difference. bench/cmpload.spice runs an AC analysis at 2.44 GHz of the
mixer output with the mixer (LO at rest, top setting), the driver and the balun, with and without
the comparator (EN low), and prints the loss.

Figures from `signoff sim signoff/elmtx.toml comparator cmpload --corner
tt,ss_hot,ss_hot_bcs,ss_cold,ff_cold --samples 16` on the schematic:

| Corner | Residual, 3 sigma (mV) | Noise estimate (uV rms) | Load (dB) |
|---|---|---|---|
| tt | -0.113 to 0.140 | 42.4 | 0.057 |
| ss_hot | -0.125 to 0.153 | 45.9 | 0.063 |
| ss_hot_bcs | -0.156 to 0.179 | 52.6 | 0.053 |
| ss_cold | -0.091 to 0.117 | 37.1 | 0.066 |
| ff_cold | -0.096 to 0.122 | 37.7 | 0.053 |

The limits are 0.25 mV and 0.1 dB. The noise draw dominates the residual. Without it, the
mismatch alone gives 5 to 19 uV rms, the largest at ss_hot_bcs, where the stage gain is lowest.
The comparator adds 6.2 to 6.6 fF at each mixer output. The search is converged: half the time step
and a ten times tighter reltol gave the same trip points at ss_hot_bcs.

Design runs that are not benches of the sign-off showed, at tt, ss_cold and ff_cold, the right
decision for +0.3 mV and -0.3 mV in the first two decisions after EN rises, OUT held between
LATCH edges, and OUT low after EN falls. The current with EN low is 16 nA at tt and 0.59 uA at ff,
85 C, 1.26 V, mostly the subthreshold leakage of the tails.
