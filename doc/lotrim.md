# Start-up trim logic

lotrim runs the start-up LO-leakage trim of elmtx. When EN rises it holds the chain in trim mode,
lets the analog blocks settle, and runs a successive-approximation search of six comparator
decisions on the I path and then six on the Q path. It then stores the two trim codes, starts the
LO and hands the gain setting and the DAC codes back. The RTL is rtl/lotrim.sv. elmtx_ctl
(rtl/elmtx_ctl.sv) is the logic top: it holds txctl, lotrim and the muxes that let lotrim force
the gain setting and the DAC codes during the search. lotrim's control pins come straight from
flops clocked on the rising edge of the 32 MHz CK. TI and TQ pass a mux between the working and
the stored codes, and DI, DQ, MW, RL and DT pass the muxes of elmtx_ctl.

## Ports

elmtx_ctl:

| Port | Direction | Width | Function |
|---|---|---|---|
| CK | in | 1 | 32 MHz DAC clock |
| RESET_N | in | 1 | asynchronous reset, active low |
| EN | in | 1 | 1 = operating, 0 = standby, a level from the pin |
| LOAD | in | 1 | gain load strobe (txctl) |
| GAIN | in | 4 | gain index (txctl) |
| DI_IN, DQ_IN | in | 4 each | baseband DAC codes from the modem |
| CMP | in | 1 | trim comparator output |
| DI, DQ | out | 4 each | DAC codes to the IP: DI_IN and DQ_IN, or the search's codes while TRIM is high |
| MW, RL, DT | out | 3, 2, 2 | gain setting: txctl's, or 111, 00, 11 while TRIM is high |
| LOEN | out | 1 | divider and driver running |
| TRIM | out | 1 | trim mode, also the comparator's enable |
| HIP, HIN, HQP, HQN | out | 1 each | quad gate bias nodes in trim mode, 1 = VDD |
| AZ | out | 1 | comparator auto-zero |
| LATCH | out | 1 | comparator decision strobe |
| TI, TQ | out | 6 each | trim codes, sign-magnitude (bit 5 = 1 steers into OUTN) |
| DONE | out | 1 | trim finished and LO running |

lotrim has CK, RESET_N, EN and CMP as inputs, the pins LOEN to DONE above as outputs, and
CODE_I and CODE_Q (4 bits each), the DAC codes that elmtx_ctl passes to DI and DQ while TRIM is
high.

## Operation

EN passes a two-flop synchroniser, so TRIM rises at the third rising edge of CK after EN rises
(one edge later when EN rises at an edge). The sequence then runs as below, counted in CK cycles
from that edge.

| Phase | Cycles | TRIM | LOEN | Gain setting and codes | DONE |
|---|---|---|---|---|---|
| settling | 0 to 31 | 1 | 0 | top setting, DI = DQ = 8, HIP = HQP = 1, HIN = HQN = 0, TI = TQ = 0 | 0 |
| I decisions | 32 to 133 | 1 | 0 | top setting, I tested, Q held | 0 |
| Q decisions | 134 to 235 | 1 | 0 | top setting, Q tested, I held | 0 |
| wake | 236 to 251 | 0 | 1 | txctl's setting, DI_IN and DQ_IN, stored codes | 0 |
| ready | from 252 | 0 | 1 | as in wake | 1 |

DONE therefore rises at the 255th rising edge of CK after EN rises, about 7.97 us. In the wake
phase the divider starts and the quad bias returns. The four H pins, AZ and LATCH are low outside the
settling and decision phases.

Each decision takes 17 cycles, c = 0 to 16, with chop state A for c = 0 to 7 and state B for c = 8
to 16:

| Pin | State A (c = 0 to 7) | State B (c = 8 to 16) |
|---|---|---|
| HIP, HIN testing I | 1, 0 | 0, 1 |
| HQP, HQN testing I | 1, 0 | 1, 0 |
| HIP, HIN testing Q | 1, 0 | 1, 0 |
| HQP, HQN testing Q | 0, 1 | 1, 0 |
| tested path's code | 8 | 7 |
| tested path's trim code | the trial | one level below the trial |
| held path's code | 8 | 8 |
| AZ | 1 | 0 |
| LATCH | 0 | 1 at c = 16 only |

The chop inverts the tested path, so with code 8 in state A and code 7 in state B the difference of
the two samples reads the mean of the two codes, and neither state carries a code ripple. A 7/8
pattern at the clock rate was tried first and left 3 LSB of ripple in the comparator's difference
(Start-up trim and standby design failures). One level below the trial is the trial's magnitude
less one, or the other sign at magnitude 0. The trim DAC's levels are (m + 1/2) LSB, so the two
states straddle the integer m and each decision tests it.

## Search

The working code of the tested path is on TI or TQ throughout its decisions. The first decision
tests zero (+1/2 LSB in state A, -1/2 LSB in state B), and CMP = 1 gives sign 0 (current added on
the P side). Decisions 2 to 6 each
set one magnitude bit, from bit 4 down to bit 0, and keep it when CMP equals 1 for sign 0 or 0 for
sign 1. The SAR register takes CMP at the edge that ends c = 16, and the next decision's code is
on the pins from that same edge. During the Q decisions TI shows the new I result. The edge that
ends the twelfth decision stores both codes, drops TRIM and raises LOEN. Without noise the search
leaves a residual of at most half an LSB, and an offset beyond the range gives a magnitude of 31.

## Comparator input

CMP is read by the SAR register alone, with no synchroniser. It is not a free-running
asynchronous input: it can change only after LATCH rises, which lotrim itself launches one cycle
before the read. The comparator resolves within a few ns, so CMP is stable for more than 20 ns
before the edge that reads it. A second flop would only move the decision into the next
decision's state A, where the next trial code must already be on the pins. The comparator is
slow to resolve only with the residual at its threshold, and either decision then costs at most
one LSB. The SDC times CMP as an input launched on CK with a fifth of the period as delay. The
slow corner leaves 24.1 ns of slack on it, so CMP may settle as late as 30.3 ns after the edge
that raises LATCH.

In simulation an unknown CMP is read as 0, as the register would resolve it. The testbench checks
separately that CMP is known at every read.

## Standby and reset

- EN low clears the synchroniser and, through it, every flop of the search at once, without a
  clock edge. TRIM, LOEN, the H pins, AZ, LATCH and DONE go low, elmtx_ctl passes DI_IN, DQ_IN and
  txctl's setting, and TI and TQ show the last complete result. EN high again restarts the whole
  sequence from settling.
- RESET_N clears the stored codes to 0 as well, and txctl to setting 0.
- If EN falls at the very edge that stores the codes, the stored codes can mix the old and the new
  result. This is harmless because the IP is then in standby, and the next start replaces them
  before DONE.
- Under reset every output but DI and DQ is known. DI and DQ pass DI_IN and DQ_IN whenever TRIM
  is low, under reset too.

## Verification

The bench `lotrim` (tools/lotrim_bench.sh) compiles txctl, lotrim and elmtx_ctl in Icarus and
runs two testbenches.

tb/lotrim_tb.sv drives elmtx_ctl with random modem codes and gain loads, and checks every output
pin on every falling edge of CK against a reference model of the sequence above, in standby and
in every phase of every search. A second txctl gives the setting expected outside the search. A
behavioural comparator takes the pins as the IP would: it sums each path's offset, its trim level
((m + 1/2) LSB in the sign's direction) and 2 LSB for each DAC code away from 7.5,
through the quad polarity that the H pins give, and adds a load offset (-8 LSB), its own offset (5 LSB) and seeded noise at each sample,
and decides between the sample at AZ's fall and the sample at LATCH's rise. CMP is unknown for
2 ns after LATCH rises, or for 24 ns and then random when the difference is within 0.02 LSB of
the threshold. The model takes the decisions that the comparator gave and predicts the working
and stored codes. Each search must also end within half an LSB of the offset, widened by four sigma
of the decision noise and the metastable band, or at magnitude 31 for an offset beyond the range.

- 9 set cases: small, mid-range and opposite offsets, one with 0.4 LSB of noise, two exactly on a
  decision threshold with no noise, and offsets of -31.4, 31.3, 40, -37.5, -120 and 95 LSB, which
  must give magnitude 31.
- 16 random pairs of offsets within +-30 LSB, with 0.1 LSB of noise.
- EN dropped in settling, in the I decisions and in the Q decisions, in wake and after DONE, each
  checked 1 ns after the drop, then a full search.
- RESET_N asserted in a search, checked 1 ns after, then a full search.

tb/lotrim_reset_tb.sv holds three elmtx_ctl instances under reset with every input unknown, then
releases them with LOAD low, CMP, GAIN, DI_IN and DQ_IN still unknown, and EN at 0, at 1 and
unknown. Every output bit that is X or Z is counted at four points under reset and on 300
falling edges after release, which covers a whole search. DI and DQ are counted only while TRIM is
high, because otherwise they pass the unknown DI_IN and DQ_IN through by design.

| Figure | Result | Specification |
|---|---|---|
| Failed checks (lotrim.failures) | 0 of 93,543 | 0 |
| Cases whose result is off the offset | 0 of 28 | |
| Unknown outputs after reset (lotrim.unknown_outputs) | 0 | 0 |

Both figures are from the bench `lotrim`, which took 1.0 s.

The planted fault tests/faults/lotrim_inverted_keep.patch keeps each magnitude bit on the inverted
decision. With it applied the bench reports 9,294 failed checks and all 28 cases off the offset,
so the lotrim_bench row fails.

## Flow

The bench `flow` (`make flow`) takes elmtx_ctl, txctl and lotrim together, through the stock
OpenROAD flow with the settings and constraints given in Gain control logic, section Flow, and
times the routed design in OpenSTA at the slow and fast Liberty corners, one at a time, with a 5%
derate. The core is 110.4 um by 113.4 um, on the track grid.

| Figure | Result | Specification |
|---|---|---|
| Cells, fill excluded | 355 (55 flip-flops) | |
| Cell area | 5636 um2 (45% of the core) | |
| Worst setup slack | 18.36 ns (slow corner) | at least 0 |
| Worst hold slack | 0.127 ns (fast corner) | at least 0 |
| Detailed-route DRC and antenna violations | 0 | 0 |

All figures are from the bench `flow`, which took 66 s on 2 cores. The worst setup path is the
combinational DI_IN to DI path through the mux, inside its two fifths of the period of external
delay. The worst hold path is the synchroniser's second flop at the fast corner, and the worst
removal check (0.22 ns) is the synchroniser's output at the search's clear pins.
