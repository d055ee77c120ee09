# Gain control logic

txctl holds the gain setting of elmtx and drives the gain controls of the analog blocks. A 4-bit
index is loaded into a register on the load strobe, and the register is decoded to the mirror
array width (MW), the mixer load legs (RL) and the driver tail (DT). It runs on the chip's 32 MHz
DAC clock (31.25 ns period). The RTL is rtl/txctl.sv.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CK | in | 1 | 32 MHz DAC clock |
| RESET_N | in | 1 | asynchronous reset, active low |
| LOAD | in | 1 | load strobe, sampled on the rising edge of CK |
| GAIN | in | 4 | gain index, 0 is the lowest setting and 10 the top |
| MW | out | 3 | mirror array width, to bbcore (MW2..MW0) |
| RL | out | 2 | mixer load legs, to the mixer (RL1, RL0) |
| DT | out | 2 | driver tail level, to the driver (DT1, DT0) |

## Operation

- On a rising edge of CK with LOAD high, the register takes GAIN. With LOAD low it keeps its
  setting, whatever GAIN does.
- An index above 10 is taken as 10, so every code on GAIN gives a setting of the table.
- The outputs are a combinational decode of the register and follow the gain table
  (design/gaintable.csv, eleven settings from 0 to 10). They settle within 1.2 ns of the clock
  edge that loads a new setting at the slow corner, with no output load given.

## Reset

RESET_N clears the register to setting 0 (MW = 0, RL = 3, DT = 1) as soon as it is asserted,
without a clock edge, so the IP is at its lowest gain from power-up. We chose an asynchronous reset
for that reason. A strobe during reset is ignored. The release of RESET_N must be synchronous to
CK, and the flow times its recovery and removal against CK.

## Verification

`make logic` runs the bench `logic`, which simulates txctl in Icarus against a reference model.
The model reads design/gaintable.csv at run time, so the decode is checked against the table and
not against a copy of it. Every output bit is compared at each check, and each wrong or unknown
bit counts as one failure.

- Every index 0 to 15 is loaded with the strobe, and 11 to 15 must give setting 10.
- Every index is presented without the strobe, from settings 3 and 10, and must not load.
- The strobe is held over 16 edges while the index counts down.
- Reset is asserted a quarter period after an edge and checked before the next one, then held
  with the strobe high over two clock edges, then released before a new load.

The reset test powers up two instances with their registers unknown, GAIN at X and reset asserted.
One has the strobe low, the other has it high. Every output bit that is X or Z is counted, four
times under reset for both, then four times after release for the first. After release we do not
follow the second instance, because a strobe with X data loads X by design.

| Figure | Result | Specification |
|---|---|---|
| Failed checks (logic.failures) | 0 of 490 | 0 |
| Unknown outputs after reset (logic.unknown_outputs) | 0 | 0 |

Both figures are from `make logic`.

The planted fault tests/faults/txctl_swapped_entries.patch exchanges the decode of settings 7
and 8, and the logic_bench row must fail with it.

## Flow

`make flow` runs flow/run.sh, which takes txctl through the kit's stock OpenROAD flow for
ihp-sg13g2 and then times the routed design in OpenSTA. The Liberty corners are loaded one at a
time (slow, 1.08 V and 125 C, then fast, 1.32 V and -40 C) with the flow's extracted SPEF and a
derate of 0.95 early and 1.05 late. The inputs and outputs each get a fifth of the clock period
as external delay.

The core is 80 um by 79 um, far more than the cells need, because the platform's power grid
could not place its TopMetal1 stripes in the 41 um wide core that 25% utilisation gave. We set the following against the platform's
traps:

- the clock tree clusters at most 8 sinks (CTS_CLUSTER_SIZE) and buffers every 100 um
  (CTS_BUF_DISTANCE), because the Liberty fanout limit of 8 binds the tree too;
- tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, with a global routing layer
  adjustment of 0.3;
- fill without decap cells;
- both corners in the flow's repair, with 0.1 ns of hold margin.

| Figure | Result | Specification |
|---|---|---|
| Cells, fill excluded | 42 (4 flip-flops) | |
| Cell area | 562.5 um2 | |
| Worst setup slack | 23.85 ns (slow corner) | at least 0 |
| Worst hold slack | 0.235 ns (fast corner) | at least 0 |
| Detailed-route DRC and antenna violations | 0 | 0 |

All figures are from `make flow`. The worst setup path runs from the register through the decode
to MW[1]. The worst hold path is the register's own load-enable loop at the fast corner.
