# bbcore layout

The baseband core is drawn flat by layout/bbcore.tcl, a Magic Tcl script that places the PDK's
device generators (sg13_lv_nmos, sg13_lv_pmos, rsil, cap_cmim) and wires them by hand-written
rules. `make layout` writes build/bbcore/bbcore.gds, `make core` draws it and runs
`signoff run signoff/bbcore.toml`, and `make png` renders doc/bbcore_layout.png with KLayout.
The schematic stays four mirror instances (design/bbcore.spice, design/mirror.spice), and LVS
compares it with the flat layout.

![bbcore layout](bbcore_layout.png)

## Floorplan

The core is 265.4 um wide and 305.3 um high. From the bottom up it holds:

- the capacitor row, with its Metal5 VSS bar below and one Metal5 line per filter net above
- the nmos switch row (inverters, transmission gates, pull-downs of all four paths)
- the pmos switch row in one n-well
- the four rows of the mirror array

The resistors stand in two columns at the sides, I on the left and Q on the right. Between each
column and the array is a field of Metal4 trunks, one per net, with the I nets on the left and
the Q nets on the right in mirrored order. Every device row has a channel below it for its
diffusion stripes and one above it for its gates, with one Metal3 track per net. Metal2 stubs
drop from the terminals onto the tracks, and each track runs out to its net's trunk. In the
array's drain channels the four output tracks come first, each followed by an empty slot, then
the four input tracks, another empty slot and VSS, so no output runs beside another output or
beside the full-width VSS track.

## Mirror array

Each mirror unit (34u/2.8u, 4 fingers) is drawn as two half units of two 8.5 um fingers, so the
nine units of a path (the diode and eight outputs) become 18 half units, and the four paths 72.
They fill four rows of 18, with one shorted dummy half unit at each end of every row. All half
units have the same orientation.

| Row | Order, left to right |
|---|---|
| 3 | DUM QPC IPC QNC INC QPB IPB QNA INF QPD IPD QNF INA QPB IPB QNC INC QPC IPC DUM |
| 2 | DUM QNC INC QPC IPC QNB INB QPA IPF QND IND QPF IPA QNB INB QPC IPC QNC INC DUM |
| 1 | DUM INC QNC IPC QPC INB QNB IPA QPF IND QND IPF QPA INB QNB IPC QPC INC QNC DUM |
| 0 | DUM IPC QPC INC QNC IPB QPB INA QNF IPD QPD INF QNA IPB QPB INC QNC IPC QPC DUM |

The first two letters name the path (IP, IN, QP, QN) and the last one the role: D is the diode,
F the always-on unit, A, B and C the units switched by MW0, MW1 and MW2. Rows 0 and 1 alternate
the paths as IP QP IN QN and IN QN IP QP, so together they hold nine slots of every path. Rows 2 and 3
are rows 1 and 0 turned by 180 degrees about the array centre. Every half unit therefore has a
twin of the same path and role at the point-mirrored position, and the centroid of every role
group (diode, F, A, B, C) of every path is the array centre. A linear gradient of threshold or
oxide in any direction moves the diode and the outputs of a path alike, and the I and Q paths
alike. Within a path the diode takes the slots nearest the centre, then F, A, B and C.

## Filters and switches

R1 and R2 of each path are single rsil devices (2u x 143u, `bar 0`, no guard ring) standing
vertically. Their ends reach tracks above and below the band stack, outside the band channels.

C1 and C2 are each drawn as two equal cap_cmim units (9.89 um and 15.26 um squares). The sixteen
units stand in one row, ordered C1 of IP, QP, IN, QN, then C2 of the same, then the same eight
mirrored. Each net's two units are mirror images about the core's centre line, I and Q units
alternate, and all top plates rise on TopMetal1 to their net's Metal5 line. The split keeps each
capacitance within 0.13% of the single device it replaces.

The switch rows keep the order of design/mirror.spice within a path (inverters, switches from F
to C, pull-downs), with IP and IN on the left and QN and QP mirrored on the right. The n-well of
the pmos row is tied to VDD by a 1 um n-tap strip. Every nmos row has a 1 um p-tap strip below
it, tied to VSS.

## Pins

All pins are labelled on Metal4, at the top end of the net's trunk.

| Pin | Net | Side |
|---|---|---|
| VDD | supply | left |
| VSS | ground and substrate | left (trunk on both sides) |
| IIP, IIN | diode and R1 of the I mirrors | left |
| IQP, IQN | diode and R1 of the Q mirrors | right |
| OIP, OIN | output drains of the I mirrors | left |
| OQP, OQN | output drains of the Q mirrors | right |
| MW2, MW1, MW0 | gain code | left |

## Results

The figures in the two tables come from `make core` (the sign-off of signoff/bbcore.toml) on this
layout.

| Check | Result |
|---|---|
| DRC, KLayout deck of the PDK | no violation (density and antenna rules not run) |
| LVS, Magic and netgen | 128 devices and 13 ports match |
| Area | 81,024 um2 |
| Wiring capacitance, Magic, capacitance only | 3626 fF over all nets |
| Planted fault (one I+ output gate on the Q+ filter) | caught by LVS |
| core_dc_error, 3 sigma of 30 samples | met at tt, ss_hot and ff_cold, worst -2.08% (ff_cold) |
| Wall time of `make core` | 5 min 43 s pinned to two cores (11.1 CPU min) |

| Corner | Low (mean - 3 sigma) | High (mean + 3 sigma) |
|---|---|---|
| tt | -1.61 % | +1.50 % |
| ss_hot | -1.33 % | +1.20 % |
| ff_cold | -2.08 % | +1.93 % |

The limit is 3%. Each run simulates the extracted core with the schematics of bias, dac4 and the
mixer (bench/bbdc.spice). With no mismatch the extracted core gives -4e-6% at tt
(`signoff sim signoff/bbcore.toml bbdc --corner tt --samples 0`), so the layout adds no offset
that the extraction can see, and the spread is the devices' mismatch. The same bench inside elmtx
(`signoff sim signoff/elmtx.toml bbdc --corner tt`) reads -1.61% / +1.50% on the extracted core,
where the schematic core had read -1.19% / +1.14% in the last sign-off of elmtx. Thirty samples
place a 3-sigma figure only roughly, so we ran 300 at tt
(`signoff sim signoff/bbcore.toml bbdc --corner tt --samples 300`, 18 min on two cores). They
give -1.54% / +1.50%, with a sigma of 0.40% for error_i and 0.39% for error_q.

## Wiring capacitance

The table gives the extracted capacitance of the main nets in fF, as the range over the four
paths (`python3 layout/netcap.py` on the netlist that `make core` leaves in
build/signoff/bbcore/netlists). The total counts coupling to every other net, and "to VSS" only
the part to ground.

| Net | Total | To VSS |
|---|---|---|
| F1 | 35 to 38 | 18 to 28 |
| F2 | 106 to 114 | 30 to 36 |
| GF | 103 to 116 | 25 to 29 |
| GA | 112 to 124 | 28 to 29 |
| GB | 149 to 161 | 41 to 42 |
| GC | 251 to 263 | 76 to 79 |
| Inputs (IIP, IIN, IQP, IQN) | 88 to 109 | 41 to 57 |
| Outputs (OIP, OIN, OQP, OQN) | 146 to 151 | 44 to 53 |

At the top gain setting F2 and the four gate buses are one node, so the filter's second
capacitor gains between about 0.2 pF (ground part) and 0.75 pF (all coupling) beside its 0.7 pF
and about 6 pF of gates. The schematic had estimated 10 fF. The largest share is on GC, whose
tracks run the length of all four array rows. The Q inputs carry about 15 fF more to VSS than
the I inputs, which is small beside the diode gate on the same node. The chain benches of elmtx
now simulate this extracted netlist.

## Changing a size

The device sizes are the variables at the top of layout/bbcore.tcl. A new mirror unit is one edit
of `unit_w`, `unit_l` and `unit_ng` (the finger count must stay even, because every unit is drawn
as two halves). The rows, channels, trunks and pins follow from the cells that the generators
return, so nothing else moves by hand. The same sizes must be changed in design/mirror.spice, or
LVS fails.
