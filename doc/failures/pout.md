# Output power at slow transistors with low R and C

The divider's latch loads (840 ohm) and buffer loads (530 ohm) and the mixer's base load (185 ohm)
are rppd. The bias block now sets IBDIV and IBDRV from the reference diode's VGS across a replica
rppd, so the divider's swing and the driver's gain follow the sheet resistance of the loads. The
driver's higher gain makes up what the mixer load loses when rppd is low.

## Output power short at ss_hot_bcs

With the bias block copying the fixed 50 uA reference into both outputs, the whole chain read
-2.92 dBm at ss_hot_bcs (slow transistors, 1.14 V, 85 C, res and cap bcs), 0.08 dB above the
specification, against -2.37 dBm at ss_hot. rppd is 18% lower at bcs than at wcs, so the mixer
load, the latch swing and the buffer swing all fall by about that much while their currents stay
put.

The probe bench poutcw runs the whole chain with the extracted core at the top gain setting and a
constant code (I = 14, Q = 8, as the gain bench), and prints the CW output power, the mixer output
and the LO swing at the buffers, at the quad gates and at the master latch. It reads 0.5 to 0.6 dB
above the chain's output power, which averages the tone's codes. We split the loss at ss_hot_bcs by
lengthening one group of rppd loads by 22% at a time in design/ (changes not kept), so that group
had its ss_hot value again:

| Run (poutcw, ss_hot_bcs) | Output | Buffer swing, peak differential | Latch swing | Mixer line |
|---|---|---|---|---|
| as it was | -2.50 dBm | 0.593 V | 0.455 V | 0.133 V |
| mixer base load 22% longer | -2.11 dBm | 0.592 V | 0.455 V | 0.139 V |
| divider buffer loads 22% longer | -2.16 dBm | 0.643 V | 0.441 V | 0.138 V |
| divider latch loads 22% longer | -2.36 dBm | 0.632 V | 0.559 V | 0.135 V |
| all divider loads 22% longer | -2.02 dBm | 0.690 V | 0.547 V | 0.141 V |
| IBDIV 22% higher | -2.07 dBm | 0.659 V | 0.480 V | 0.140 V |
| IBDIV 35% higher | -1.90 dBm | 0.692 V | 0.492 V | 0.143 V |
| IBDRV 21% higher | -1.80 dBm | 0.593 V | 0.455 V | 0.132 V |

The quads are not fully switched at the slow, hot corners, so the output follows the LO swing at
about half its rate in dB. At ss_hot, where the swing is already 0.685 V, 10% more IBDIV
gave only 0.10 dB. The mixer load and the divider swing each cost about half of the loss, and 21%
more driver tail current alone recovered 0.70 dB.

## Currents that follow rppd

Both currents now come from one loop in the bias block. XMS, equal to the reference diode XMR,
carries 50 uA copied from IREF, and the loop (XME and the XPF and XPT mirror) drives TRACK until
the drain current of XMS matches, so TRACK sits at the reference VGS and the replica XRT carries
VGS / R. XPD copies that current into IBDIV. IBDRV is half a copy of it (XPR) and half a fixed copy
of IREF (XPRF). The reference VGS at 50 uA is nearly flat with temperature (IBDIV differs by 2%
between ss_hot and ss_cold, where R is the same) and higher on slow transistors than on fast ones,
so the extra current lands at the slow corners, where the output power is lowest. The output ratios hold the currents within 5% of the
old ones at every corner but ss_hot_bcs. biasop reads both currents into the divider and the driver at
their operating point (`signoff sim signoff/elmtx.toml biasop --corner CORNER`, before with
design/bias.spice of commit 6fa2f15):

| Corner | IBDIV before | IBDIV now | IBDRV before | IBDRV now |
|---|---|---|---|---|
| tt | 53.6 uA | 53.9 uA | 53.5 uA | 53.4 uA |
| ss_hot | 51.4 uA | 52.6 uA | 51.3 uA | 51.5 uA |
| ss_hot_bcs | 51.4 uA | 64.1 uA | 51.3 uA | 57.1 uA |
| ss_cold | 51.4 uA | 53.6 uA | 51.3 uA | 52.1 uA |
| ff_cold | 56.1 uA | 55.5 uA | 56.0 uA | 55.7 uA |

The first cut of the loop, never committed, used 3 um PMOS copies and a plain 0.6 pF Miller
capacitor, and it oscillated after a kick like biaskick's, because the gates of the long PMOS
devices put a low pole on FEED, inside the loop. The copies are now 1 um long, and the Miller capacitor is 2 pF with a 5.3 kOhm series
resistor. biaskick injects 5 uA for 5 ns into TRACK and prints the largest deviation of IBDIV
40 to 130 ns after the kick as a share of its peak. It reads 0.7% (ff_cold) to 3.5% (ss_hot), and
the recovery shows no ringing (`signoff sim signoff/elmtx.toml biaskick --corner CORNER`).

## Attempts

- Attempt 1 (commit a92ab2a): IBDIV and all of IBDRV follow rppd. The chain read -1.71 dBm at
  ss_hot_bcs and -2.31 dBm at ss_hot. At ss_hot_bcs the output was then 0.6 dB above ss_hot, the
  driver pair ended 0.043 V under its Vdsat at the output trough and the cascode 0.125 V under.
- Attempt 2 (commit 9f2e2a1, kept): only half of IBDRV follows rppd. ss_hot_bcs keeps about 1 dB
  of margin, and the pair and cascode shortfalls there fall to 0.023 V and 0.110 V.

Chain figures (`signoff sim signoff/elmtx.toml chain --corner CORNER`, extracted core). Before
the change the chain read -2.92 dBm, 48.4 dBc of counter-IM3 and 44.8 dBc of sideband suppression
at ss_hot_bcs (Design review, E1). The last sign-off run read -2.37 dBm at ss_hot, and -0.81 dBm
and 22.65 mW at tt.

| Corner | Attempt | Output | Counter-IM3 | Sideband | Supply power | Pair margin at trough | Cascode margin at trough |
|---|---|---|---|---|---|---|---|
| ss_hot_bcs | 1 | -1.71 dBm | 51.3 dBc | 45.4 dBc | 22.95 mW | -0.043 V | -0.125 V |
| ss_hot_bcs | 2 | -2.04 dBm | 50.7 dBc | 45.5 dBc | 21.85 mW | -0.023 V | -0.110 V |
| ss_hot | 1 | -2.31 dBm | 54.1 dBc | 45.5 dBc | 20.12 mW | 0.000 V | -0.099 V |
| ss_hot | 2 | -2.32 dBm | 54.1 dBc | 45.5 dBc | 20.10 mW | 0.001 V | -0.099 V |
| tt | 2 | -0.82 dBm | 51.6 dBc | 48.9 dBc | 22.82 mW | 0.030 V | -0.167 V |

poutcw at every corner, before (design/bias.spice of commit 6fa2f15) and with attempt 2
(`signoff sim signoff/elmtx.toml poutcw --corner CORNER`):

| Corner | Output before | Output now | Buffer swing before | Buffer swing now | Supply power now |
|---|---|---|---|---|---|
| tt | -0.66 dBm | -0.67 dBm | 0.749 V | 0.751 V | 22.74 mW |
| ss_hot | -1.83 dBm | -1.78 dBm | 0.685 V | 0.693 V | 20.02 mW |
| ss_hot_bcs | -2.50 dBm | -1.59 dBm | 0.593 V | 0.670 V | 21.80 mW |
| ss_cold | -0.08 dBm | 0.02 dBm | 0.725 V | 0.741 V | 20.22 mW |
| ff_cold | 0.14 dBm | 0.11 dBm | 0.780 V | 0.776 V | 25.87 mW |

poutcw's supply power at tt rose by 0.17 mW, which is the loop's three 50 uA branches.

Gain bench with attempt 2 (`signoff sim signoff/elmtx.toml gain --corner CORNER`). The figures
before at ss_hot_bcs are those of the crossing run (Crossings, Results):

| Corner | Span | Smallest step | Step error |
|---|---|---|---|
| ss_hot_bcs, before | 27.74 dB | 1.94 dB | 0.56 dB |
| ss_hot_bcs, now | 27.81 dB | 2.11 dB | 0.48 dB |
| ss_hot, now | 26.84 dB | 1.82 dB | 0.44 dB |
| tt, now | 27.75 dB | 1.90 dB | 0.17 dB |

## Open

- The chain and gain benches were run at ss_hot_bcs, ss_hot and tt only. ss_cold and ff_cold rest
  on poutcw, where the output moved by 0.10 dB and -0.03 dB.
- divphase, divstart, mixmc and the model's mixer deck feed IBDIV from a fixed 53 uA source, so
  they do not see the 64 uA that the divider now draws at ss_hot_bcs. The chain's sideband
  suppression at ss_hot_bcs (45.5 dBc) includes the divider at that current without mismatch.
- The aim of 1 dB of margin is still missed at ss_hot, where the bias currents did not change.
- At the crossing with fast transistors and high R and C (ff_cold_wcs) IBDIV falls from 56.1 to
  45.5 uA and IBDRV from 56.0 to 50.8 uA, and poutcw reads -1.02 dBm against -0.86 dBm before
  (`signoff sim bench/crossings.toml poutcw --corner ff_cold_wcs`, and biasop likewise). The gain
  bench, whose top step misses there, was not rerun at that crossing.
