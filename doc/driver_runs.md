# Driver design runs

The driver is an NMOS pair (128/0.13 um a side) under an NMOS cascode (480/0.13 um) with its gates
at VDD. Each drain has 8 nH to VDD with 12.3 ohm in series (Q = 10 at 2.44 GHz), and a 7.5 um
cap_cmim across the drains trims the tank. The input is AC-coupled through 4.5 pF, and the pair's
gate bias comes from a replica of the pair at 3.7 times its current density. The tail is 160 units
of 7.5/0.3 um mirrored from IBDRV, in segments of 40, 40 and 80 units, sized for 9.1 mA at DT = 3
at tt. The reference diode sits under a copy of the pair so that it works at the tail's vds.

The benches load the driver with bench/balun.spice, a lattice balun with Z0 = 240 ohm (576 ohm
differential to 100 ohm) whose inductors have a Q of 10, with 20 pF DC blocks. An AC run of the
balun alone (a scratch deck under /tmp, not a project bench), driven from a 576 ohm differential
source into 100 ohm, gives a loss of 0.68 dB at 2.44 GHz and 0.69 to 0.67 dB from 2.40 to
2.48 GHz, mismatch included. Its differential input impedance at 2.44 GHz is 531 - j79 ohm. The
balun holds no PDK device, so this figure does not change with the corner.

## Testbenches

Each bench drives MOP and MON from a Norton form of the mixer: an rppd load of 4/2.8 um and 0.32 pF
of cap_cmim to VDD on each side, with a current source that carries the 1.6 mA standing current and
the signal lines in antiphase. Note that the load geometry is the mixer's earlier 200 ohm base
load. The mixer now has 4/2.58 um (185 ohm) and re-sized RL legs, and the benches were not changed.
A small-signal run at each line's frequency sets the source current, so every amplitude below is
the peak differential voltage at MOP-MON with the driver's input loading included. IBDRV is 53 uA
with 1 MOhm in parallel (the bias block's 1.07 copy of the reference), and DT1 and DT0 are driven
through 1 kOhm. Some of the runs below were made while the benches still fed 50 uA with 200 kOhm,
which gives the same 53.5 uA within 0.5%.

| Bench | What it does | Window |
|---|---|---|
| drvcw | 2.44 GHz CW at 0.05, 0.1, 0.15 and 0.2 V, DT = 3 | 25 ns (61 periods) after 10 ns |
| drvtwotone | 2.444 GHz at 0.15 V plus 7.316 GHz 20 dB below it, DT = 3, 2 and 1 | 250 ns (4 MHz bins) after 30 ns, 4 ps step |
| drvstack | operating point at the swing trough at DT = 3 | |

In drvstack the whole 0.15 V peak is applied between the pair gates and their bias node (no
coupling loss), and the drains are forced to the trough that drvcw prints at ss_cold
(rfp_min_a150) and to its mirror about the drain DC level. The probes are the PSP instance
parameters `vds` and `vdss` (for example `@n.xdut.xm1.nsg13_lv_nmos[vdss]`). The deck's default
trough is the 0.511 V that drvcw prints at ss_cold with the 576 ohm balun.

All runs below were made on the current design with `signoff sim signoff/elmtx.toml BENCH
--corner CORNER`, one corner to each `--out` folder, and read from the printed figures.

## CW output power

Command: `signoff sim signoff/elmtx.toml drvcw --corner CORNER`, and for the crossings
`--corner ss_cold --at vdd=1.26` and `--corner ff_cold --at temp=85 --at vdd=1.14`. Output power is
in dBm into the 100 ohm load, compression is the gain drop from the 0.05 V run, and the trough is
the lowest RFP voltage.

| Corner | 0.05 V | 0.10 V | 0.15 V | 0.20 V | Compression at 0.15 V | Compression at 0.20 V | Trough at 0.15 V | Trough at 0.20 V | Driver supply at 0.15 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | -9.56 | -3.66 | -0.45 | 1.45 | 0.40 dB | 0.91 dB | 0.603 V | 0.483 V | 9.37 mA |
| ss_hot | -10.49 | -4.58 | -1.29 | 0.71 | 0.34 dB | 0.78 dB | 0.587 V | 0.473 V | 9.25 mA |
| ss_cold | -9.13 | -3.25 | -0.03 | 1.83 | 0.43 dB | 1.00 dB | 0.511 V | 0.393 V | 9.13 mA |
| ff_cold | -8.84 | -2.97 | 0.14 | 1.95 | 0.47 dB | 1.02 dB | 0.632 V | 0.499 V | 9.44 mA |
| ss, -40 C, 1.26 V | -8.89 | -3.00 | 0.23 | 2.15 | 0.40 dB | 0.89 dB | 0.613 V | 0.484 V | 9.27 mA |
| ff, 85 C, 1.14 V | -10.20 | -4.31 | -1.18 | 0.68 | 0.45 dB | 1.00 dB | 0.592 V | 0.480 V | 9.54 mA |

At 0.15 V the driver gives at least -1.29 dBm (ss_hot), which is 1.71 dB above the specification's
-3 dBm. Interpolated between the 0.10 and 0.15 V runs, ss_hot reaches -3 dBm at a mixer line of
about 0.12 V. The supply current is 9.37 mA at tt, 1.4 mA above the planned 8 mA, so the driver
takes 11.2 mW at tt.

The higher balun impedance raises the small-signal gain by 0.8 to 0.9 dB against the 200 ohm
balun, and the drain swing with it. The trough at ss_cold is now 0.511 V at 0.15 V, and
compression at 0.20 V reaches 1.0 dB at ss_cold and ff_cold.

## Counter-IM3

Command: `signoff sim signoff/elmtx.toml drvtwotone --corner CORNER`. The figure is the wanted line
at 2.444 GHz over the fLO-3fBB line at 2.428 GHz at the output, in dBc. The input ratio is printed
as a check of the calibration.

| Corner | DT | cim3_dbc | Input ratio | Output power |
|---|---|---|---|---|
| tt | 3 | 46.9 | 20.03 dB | -0.46 dBm |
| tt | 2 | 46.9 | 20.09 dB | -1.80 dBm |
| tt | 1 | 45.5 | 20.09 dB | -3.99 dBm |
| ss_cold | 3 | 46.4 | 20.06 dB | -0.04 dBm |
| ss_cold | 2 | 46.0 | 20.09 dB | -1.37 dBm |
| ss_cold | 1 | 43.9 | 20.08 dB | -3.51 dBm |

At the top level the driver meets its -46 dBc share of the budget with 0.4 dB of margin at ss_cold
and 0.9 dB at tt. This is 1.5 to 2 dB less than with the 200 ohm balun. The balun is the only
change that reaches this bench, and we put the drop down to the larger drain swing. DT = 2 meets
the share by only 0.02 dB at ss_cold, and DT = 1 misses it at both corners, so the gain table must
not use DT = 1 with the full mixer swing. The lower codes keep the gate bias of the top level, so the pair runs at less overdrive
and steers a larger share of a smaller tail.

With the earlier 200 ohm balun we checked the measurement twice at tt, DT = 3, in copies of the
bench outside the project. With the 7.316 GHz line switched off the 2.428 GHz bin read 85 dBc below
the wanted line, and a 2 ps step cap in place of 4 ps moved the figure by 0.08 dB. These checks
were not repeated with the 240 ohm balun.

## Stack headroom at the trough

Command: `signoff sim signoff/elmtx.toml drvstack --corner ss_cold --at trough=0.511`, with the
trough taken from the ss_cold drvcw run above. The crest is then 1.657 V.

| Device | vds | Vdsat (vdss) | Margin | Required |
|---|---|---|---|---|
| tail (XM5, 8.92 mA in all) | 0.193 V | 0.136 V | 0.057 V | at least 0.05 V |
| pair, conducting side (XM1, 7.07 mA) | 0.233 V | 0.241 V | -0.008 V | positive |
| cascode, trough side (XM3) | 0.085 V | 0.176 V | -0.091 V | positive |

The tail keeps its margin, but the pair and the cascode are in triode at the trough at ss_cold,
and the cascode is 0.09 V under its Vdsat. The three Vdsat values and the tail's 0.05 V add up to
0.60 V, which is more than the 0.511 V trough. This fails the stack rule (Driver design failures,
Stack in triode with the 240 ohm balun).

## Input loading

An AC run of the driver alone at tt, DT = 3 (not a project bench), made with the earlier 200 ohm
balun, gave 0.32 pF and 61 uS per side at 2.44 GHz, seen from MOP and MON. Most of it is the
pair's gate capacitance through the 4.5 pF coupling capacitor. It was not repeated with the
240 ohm balun. The same run gave the load at the drains and the loss of the tank, balun and
cascode together, and those figures no longer apply.

## CPU time

User CPU seconds of each `signoff sim` from `time`, on two cores shared with other runs: drvcw
22 s at tt, drvtwotone 151 s at tt and 132 s at ss_cold for its three codes, drvstack 1.1 s at
ss_cold.

## Not run

- Mismatch. The benches ran with mismatch left out, and the pair's offset is not characterised.
- drvtwotone at ss_hot and ff_cold, and at DT = 0.
- drvstack at any corner but ss_cold, and at the crossings.
- The AC run of the driver alone (input loading, drain load and tank loss) with the 240 ohm balun.
- The benches with the mixer's current 185 ohm base load.
- The driver inside the chain, with the real mixer in front and the bias block behind IBDRV.
