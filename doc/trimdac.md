# Trim DAC

Each baseband path has one trimdac, which adds a signed current at the path's two mirror inputs
to cancel the DC offset of its DAC and mirrors (about 0.8 uA at 1 sigma). The code is
sign-magnitude. T4..T0 select binary-weighted PMOS sources gated from VBP, the DAC's source gate,
and T5 steers the chosen sources into OUTP (T5 = 0) or OUTN (T5 = 1). Every source whose bit is
clear flows into a dump at VSS. A half unit is always steered by T5, so the levels are
(m + 1/2) LSB on the sign's side and there is no zero code: code 0 adds half an LSB (0.2 uA, 0.4%
of the diode's 50 uA) on the P side. The LSB is about 0.41 uA at the diode and the range about
+-13 uA at tt. The half unit lets the search end within half an LSB, because lotrim holds the
level one LSB below the trial in chop state B and each decision tests the integer between them.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V supply |
| VBP | input | DAC source gate from the bias block, at VDD in standby |
| EN | input | 1 = operating, 0 = standby |
| T5 | input | sign, 0 into OUTP, 1 into OUTN |
| T4..T0 | input | magnitude 0 to 31 |
| OUTP, OUTN | output | to the path's plus and minus mirror inputs (IIP and IIN, or IQP and IQN) |

## Circuit

Each bit has its own source instance, built from 1u/14u fingers (1, 2, 4, 8 and 16), so that
every bit draws its own mismatch. A finger copies 0.41 uA from VBP at tt, about 16% more than the
6u/3u DAC unit's 10 uA scaled by W/L. Three PMOS switches take the bit's current to OUTP,
OUTN or VSS. They share a well tied to the bit's source node, so they have no body effect, and
the switch that conducts runs saturated as a cascode. The dump switch holds the source node within
0.1 V of its level with the bit on, so a source never leaves saturation and VBP sees the same gate
load at every code. Starved sources would instead swing their drains to VDD and kick VBP, which
is shared with both DACs, at every bit change.

| Part | Size | Why |
|---|---|---|
| Bit source | PMOS 1u/14u fingers, 1 to 16 fingers an instance | LSB within -6% and +8% of its tt value over the corners, about 0.6% mismatch a finger |
| Half unit | PMOS 1u/28u, steered by T5 through a fourth switch group | half a finger's current, 0.496 LSB at tt |
| Steering switches | PMOS 1u/0.13u, well at the bit's source node | source keeps 0.46 V of drain-source voltage at ss_cold |
| Bit and sign buffers | two inverters a pin, near-minimum | the pins see one gate each |
| Steering gates | NAND of the buffered bit with the sign or its complement | |
| Standby clamps | NMOS 0.5u/0.5u from OUTP and OUTN to VSS, gate on EN inverted | carry only leakage, off with EN high |

In standby the bias block takes VBP to VDD, which turns every source off, and the clamps hold the
mirror inputs, and with them the filters and output arrays, at VSS. The block has no clock. The
pins come from registers in lotrim and change at most once a decision, so the switches do not
need the make-before-break drive of the DAC.

## Benches

`bench/trimdac.spice` loads both trimdacs with the bias block, the two DACs at code 8 with CK held
low, and the core at the top gain setting, and reads each trim output through a 0 V source. The Q
code is always the negative of the I code, so one run steps the I DAC bit by bit on its plus side
and the Q DAC on its minus side. The I codes are +0, +1, +3, +7, +15, +31, -31, -16, +16 and -0,
one operating point each, and an eleventh point has EN low. The LSB is the span over 63 levels,
the range is the smaller full-scale end, and half_lsb is the half unit against the LSB. The step
across zero (-0 to +0) is the half unit twice. The steps between adjacent codes are built from the bit
currents, because a step from m to m + 1 is the lowest clear bit of m less the bits below it, and
the 15 to 16 step is also measured directly. Building steps from bit currents rests on the load
not moving. The diode moves by at most 14.3 mV between code 0 and full scale, and the direct
15 to 16 step differs from the built one by at most 0.0016 LSB.

`bench/trimnoise.spice` is the same circuit with the I array's drain currents read as a
differential output. It runs ngspice .noise twice, from 1 kHz to 4 MHz, with the trim at code 0
and at +31, where the whole trim current sits on one side. The difference of the two integrated
noise powers is the trim DAC's share, including the VBP noise that it carries and the DACs'
differential outputs largely cancel. trim_noise_ratio is that share over the baseband's own noise
power at code 0. The figure is an estimate from the linearised circuit at the operating point.
The baseband alone reads 161 to 167 nA rms, the order that the channel noise of the DAC units and
mirrors gives by hand, so the kit's transistors do make noise in .noise. A total that does
not grow with the trim current is printed as a failing ratio.

## Results

Schematic trimdac, extracted core, 16 mismatch samples at each corner and two trimdacs a sample
(32 values a corner), from `signoff sim` of the trimdac bench with `--samples 16`.

| Corner | LSB (uA) | Smaller full-scale end (uA) | Smallest step (uA) | Largest DNL (LSB) | Bit-4 source vds at full scale (V) |
|---|---|---|---|---|---|
| tt | 0.408 to 0.426 | 12.64 | 0.396 | 0.045 | 0.612 |
| ss_hot | 0.386 to 0.401 | 11.95 | 0.372 | 0.050 | 0.515 |
| ss_hot_bcs | 0.386 to 0.401 | 11.95 | 0.372 | 0.050 | 0.515 |
| ss_cold | 0.388 to 0.409 | 12.02 | 0.374 | 0.057 | 0.462 |
| ff_cold | 0.438 to 0.462 | 13.57 | 0.425 | 0.045 | 0.703 |

The rows ask for an LSB of 0.3 to 0.5 uA, a range of at least 11 uA and a smallest step of at
least 0 in every sample. At code 0 the outputs carry at most 0.14 nA, and with EN low the mirror
inputs sit within 0.011 mV of VSS. ss_hot_bcs repeats ss_hot exactly, because no resistor or
capacitor sets a DC current in this bench.

| Corner | Baseband noise (nA rms) | Trim noise at +31 (nA rms) | trim_noise_ratio | Ratio of spot noise at 4 MHz |
|---|---|---|---|---|
| tt | 167.4 | 44.3 | 0.070 | 0.058 |
| ss_hot | 166.0 | 43.2 | 0.068 | 0.058 |
| ss_hot_bcs | 161.4 | 42.2 | 0.068 | 0.058 |
| ss_cold | 167.0 | 46.2 | 0.077 | 0.064 |
| ff_cold | 165.6 | 44.9 | 0.074 | 0.059 |

The limit is 0.1. The searched code stays near the offset's spread, a few LSB, where the trim's
share is a fraction of these full-scale figures.

## Run cost

The trimdac bench spends about 1.5 s reading the netlist and about 2.5 s on its ten operating
points (1150 Newton iterations on average), about 4 CPU seconds a run and 80 runs in a sign-off.
The noise bench takes about 2.3 s a run, once at each corner. Both decks end with `rusage all`.
A rerun of both decks at tt with reltol = 1e-5, and of the noise deck with 40 points a decade in
place of 20, gave the same figures to four digits.
