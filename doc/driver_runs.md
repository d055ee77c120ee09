# Driver design runs

The driver is an NMOS pair (128/0.13 um a side) under an NMOS cascode (480/0.13 um) with its gates
at VDD. Each drain has 8 nH to VDD with 12.3 ohm in series (Q = 10 at 2.44 GHz), and an 8 um
cap_cmim across the drains trims the tank onto the band centre. The input is AC-coupled through 4.5 pF, and the pair's
gate bias comes from a replica of the pair at 3.7 times its current density. The tail is 160 units
of 7.5/0.3 um mirrored from IBDRV, in segments of 40, 40 and 80 units, sized for 9.1 mA at DT = 3
at tt. The reference diode sits under a copy of the pair so that it works at the tail's vds.

The benches load the driver with bench/balun.spice, a lattice balun with Z0 = 240 ohm (576 ohm
differential to 100 ohm) centred on 2.4425 GHz, whose inductors have a Q of 10, with 20 pF DC
blocks. The balun alone, driven from a 576 ohm differential source into 100 ohm
(`signoff sim signoff/elmtx.toml balunac --corner tt`), loses 0.687 dB at 2405 MHz, 0.676 dB at
2442.5 MHz and 0.668 dB at 2480 MHz against the available power, and its differential input
impedance at 2442.5 MHz is 531 - j79 ohm. The balun holds no PDK device, so this figure does not change with the corner.

## Testbenches

Each bench drives MOP and MON from a Norton form of the mixer: the base load of 4/2.58 um rppd
(185 ohm) and 0.32 pF of cap_cmim to VDD on each side, with a current source that carries the
1.6 mA standing current and the signal lines in antiphase. A small-signal run at each line's
frequency sets the source current, so every amplitude below is the peak differential voltage at
MOP-MON with the driver's input loading included. IBDRV is 53 uA with 1 MOhm in parallel (the bias
block's 1.07 copy of the reference), and DT1 and DT0 are driven through 1 kOhm. The lines are those
of the chain at a 4.8 GHz LO: the wanted line at 2.404 GHz, the quads' 3fLO-fBB line at 7.196 GHz
and the counter-IM3 product at 2.388 GHz.

| Bench | What it does | Window |
|---|---|---|
| drvcw | AC response over 2.0 to 2.8 GHz; 2.4 GHz CW at 0.05, 0.1, 0.15 and 0.2 V, DT = 3 | 25 ns (60 periods) after 10 ns |
| drvtwotone | 2.404 GHz at 0.15 V plus 7.196 GHz 20 dB below it, DT = 3, 2 and 1 | 250 ns (4 MHz bins) after 30 ns, 4 ps step |
| drvstack | 2.404 GHz CW at 0.15 and 0.17 V, DT = 3, least vds - vdsat of each stack device | 25 ns after 10 ns |

The stack probes are the PSP instance parameters `vds` and `vdss` (for example
`@n.xdut.xm1.nsg13_lv_nmos[vdss]`), saved over the transient, so the trough and the margins come
from the same run.

All runs below were made on the current design with `signoff sim signoff/elmtx.toml BENCH
--corner CORNER`, one corner to each `--out` folder, and read from the printed figures.

## Band response

Command: `signoff sim signoff/elmtx.toml drvcw --corner CORNER`. Small-signal gain from MOP-MON to
the load, and the frequency of the drain tank's peak (5 MHz steps).

| Corner | 2405 MHz | 2440 MHz | 2480 MHz | Tilt across the band | Tank peak | Output peak |
|---|---|---|---|---|---|---|
| tt | 9.46 dB | 9.48 dB | 9.45 dB | -0.01 dB | 2.44 GHz | 2.435 GHz |
| ss_hot | 8.55 dB | 8.53 dB | 8.45 dB | -0.09 dB | 2.40 GHz | 2.40 GHz |
| ss_cold | 9.95 dB | 9.94 dB | 9.87 dB | -0.08 dB | 2.41 GHz | 2.41 GHz |
| ff_cold | 10.16 dB | 10.22 dB | 10.23 dB | 0.07 dB | 2.48 GHz | 2.475 GHz |

The loaded tank is broad, so the peak moves with the capacitor corner but the gain stays within
0.1 dB across the channels at every corner.

## CW output power

Command: `signoff sim signoff/elmtx.toml drvcw --corner CORNER`. Output power is in dBm into the
100 ohm load, compression is the gain drop from the 0.05 V run, and the trough is the lowest RFP
voltage.

| Corner | 0.05 V | 0.10 V | 0.15 V | 0.20 V | Compression at 0.15 V | Compression at 0.20 V | Trough at 0.15 V | Trough at 0.20 V | Driver supply at 0.15 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | -9.63 | -3.73 | -0.50 | 1.43 | 0.39 dB | 0.88 dB | 0.611 V | 0.496 V | 9.35 mA |
| ss_hot | -10.54 | -4.62 | -1.34 | 0.69 | 0.33 dB | 0.77 dB | 0.593 V | 0.482 V | 9.29 mA |
| ss_cold | -9.15 | -3.28 | -0.05 | 1.83 | 0.43 dB | 0.98 dB | 0.517 V | 0.402 V | 9.20 mA |
| ff_cold | -8.94 | -3.07 | 0.06 | 1.93 | 0.46 dB | 0.97 dB | 0.644 V | 0.520 V | 9.37 mA |

At 0.15 V the driver gives at least -1.34 dBm (ss_hot). The supply current is 9.35 mA at tt, 1.35 mA
above the planned 8 mA. The crossings were run at 2.44 GHz on the earlier tank and not repeated.

## Counter-IM3

Command: `signoff sim signoff/elmtx.toml drvtwotone --corner CORNER`. The figure is the wanted line
at 2.404 GHz over the fLO-3fBB line at 2.388 GHz at the output, in dBc. The input ratio is printed
as a check of the calibration.

| Corner | DT | cim3_dbc | Input ratio | Output power |
|---|---|---|---|---|
| tt | 3 | 46.97 | 20.04 dB | -0.52 dBm |
| tt | 2 | 46.98 | 20.08 dB | -1.87 dBm |
| tt | 1 | 45.44 | 20.08 dB | -4.07 dBm |
| ss_cold | 3 | 46.47 | 20.06 dB | -0.07 dBm |
| ss_cold | 2 | 46.06 | 20.08 dB | -1.40 dBm |
| ss_cold | 1 | 43.87 | 20.07 dB | -3.53 dBm |

At the top level the driver meets its -46 dBc share of the budget with 0.97 dB of margin at tt
and 0.47 dB at ss_cold, as before the move to 2.4 GHz. DT = 1 misses the share at full mixer swing, so the gain table uses
DT = 1 only at its lowest setting, 24 dB below full swing. The lower codes keep the gate bias of
the top level, so the pair runs at less overdrive and steers a larger share of a smaller tail.

The bench's floor (the counter-IM3 bin with the 3fLO-fBB line switched off) and its sensitivity
to the time step were not measured on the current bench.

## Stack headroom

Command: `signoff sim signoff/elmtx.toml drvstack --corner CORNER`. Each figure is the least
vds - vdsat over the run, the pair and cascode taken over both sides.

| Corner | Drive | Trough | Tail (XM5) | Pair (XM1, XM2) | Cascode (XM3, XM4) |
|---|---|---|---|---|---|
| tt | 0.15 V | 0.611 V | 0.052 V | 0.112 V | -0.063 V |
| tt | 0.17 V | 0.562 V | 0.052 V | 0.089 V | -0.110 V |
| ss_hot | 0.15 V | 0.592 V | 0.030 V | 0.030 V | -0.039 V |
| ss_hot | 0.17 V | 0.543 V | 0.030 V | 0.013 V | -0.083 V |
| ss_cold | 0.15 V | 0.516 V | 0.052 V | 0.028 V | -0.028 V |
| ss_cold | 0.17 V | 0.465 V | 0.052 V | 0.008 V | -0.079 V |
| ff_cold | 0.15 V | 0.643 V | 0.076 V | 0.196 V | -0.070 V |
| ff_cold | 0.17 V | 0.591 V | 0.077 V | 0.166 V | -0.123 V |

At the crossings (`--corner ss_cold --at vdd=1.26` and `--corner ff_cold --at temp=85 --at
vdd=1.14`) the cascode reads -0.032 and -0.100 V at 0.15 V, and -0.085 and -0.141 V at 0.17 V, with
the pair at 0.075 V or more and the tail at 0.036 V or more.

The chain prints the same margins over its own window (`signoff sim signoff/elmtx.toml chain
--corner CORNER`), with the real mixer in front and the bias block behind IBDRV:

| Corner | Driver input (driver_input_vpk) | Trough (driver_trough_v) | Tail | Pair | Cascode |
|---|---|---|---|---|---|
| tt | 0.167 V | 0.559 V | 0.035 V | 0.025 V | -0.172 V |
| ss_hot | 0.154 V | 0.578 V | 0.017 V | -0.002 V | -0.102 V |
| ss_cold | 0.174 V | 0.456 V | 0.034 V | -0.040 V | -0.138 V |
| ff_cold | 0.170 V | 0.560 V | 0.059 V | 0.049 V | -0.221 V |

The cascode leaves saturation at the trough at every corner, and in the chain the pair does too at
ss_hot and ss_cold. The tail keeps its plan's 0.05 V only at ff_cold in the chain. This fails the
stack rule (Driver design failures, Stack in triode with the 240 ohm balun).

## Input loading

drvin drives MOP and MON in antiphase at the mixer's DC level, with the tail at DT = 3 and the balun
load, and reads the admittance of one input at 2442.5 MHz (`signoff sim signoff/elmtx.toml drvin
--corner CORNER`). Each input looks like 0.232 pF with 253 uS in parallel at tt, and 0.231 pF with
213 uS at ss_cold. Most of the capacitance is the pair's gate through the 4.5 pF coupling
capacitor.

## CPU time

Wall seconds of each `signoff sim` on a machine shared with other runs: drvcw about 20 s, drvstack
about 12 s, drvtwotone about 2 min for its three codes.

## Not run

- Mismatch. The benches ran with mismatch left out, and the pair's offset is not characterised.
- drvtwotone at ss_hot and ff_cold, and at DT = 0.
- drvcw at the crossings on the current tank.
