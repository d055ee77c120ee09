# Driver design failures

The driver is an NMOS differential pair under an NMOS cascode with its gates at VDD, loaded by 8 nH
at Q = 10 on each drain. The input is AC-coupled and the pair's gate bias comes from a replica of
the pair. The tail is three segments of one unit, switched by DT1 and DT0.

## Tail in triode in the first cut

The first replica ran at 2.9 times the pair's current density and left the common source at 0.14 V
at ss_cold and 0.15 V at tt, under the tail's Vdsat of 0.17 to 0.2 V (0.5 um tail). The tail carried
6.3 to 7.0 mA of its 8 mA. We shortened the tail to 0.3 um, which gave the lowest Vdsat at the same
current of the lengths we tried, and narrowed the replica so that it runs at about 3.7 times the
pair's density, which put the common source 0.05 V above the tail's Vdsat at ss_cold.

## Tail current short at the cold corner

With a plain diode for IBDRV, the reference worked at 0.5 V of vds and the tail at about 0.2 V. The
0.3 um tail lost about 12% of its current to channel-length modulation at ss_cold (7.45 mA where
8.5 mA was expected) and about 6% at tt. We put the diode's drain under a small copy of the pair,
biased from the pair's gate bias, so the diode sees the tail's own vds. After that change the tail
held its ratio at every corner (8.8 to 9.1 mA at DT = 3).

## Output power short at ss_hot

At 8 mA on the top level, drvcw gave -2.0 dBm at tt and -3.0 dBm at ss_hot for 0.15 V peak at
MOP-MON. The plan counted 1.4 dB of tank and balun loss, but the AC run at the drains showed 1.6 dB
with the cascode's own loss, and the input coupling lost another 0.6 dB. The pair's gm also falls
by about 1 dB from ss_cold to ss_hot at a fixed current. A wider pair would have bought gain with
counter-IM3, which was already at 46.0 to 46.3 dBc at ss_cold. We raised the top level to about
9.1 mA (40, 40 and 80 units), enlarged the coupling capacitors from 45 to 55 um and retuned the tank.
With the 200 ohm balun of the time this gave -2.1 dBm at ss_hot, at the cost of 1.1 mA over the
planned 8 mA.

## Pair in triode at the swing trough

With a 320 um cascode, drvstack at ss_cold showed the pair 0.05 to 0.07 V under its Vdsat at the
trough, while the tail had 0.09 V of margin. At 1.14 V the stack had only about 0.1 V to share
after the three Vdsat values and the tail's 0.05 V. We widened the cascode to 480 um, which lowers
its Vgs at the 7 mA peak, and widened the replica to move 0.04 V from the tail to the pair. With
the 200 ohm balun all three margins were then positive at the 0.626 V trough, though thin.

## Replica feed in triode at 1.14 V

The PMOS mirror that feeds the replica had 0.15 V across its output device at ss_cold, under its
Vdsat of 0.18 V, so the gate bias moved with VDD. We made both PMOS devices wider (24 and 48 um at
0.5 um), and the output device then kept 0.02 to 0.05 V of margin at the 1.14 V corners.

## Tank detuned after the cascode grew

The wider cascode added drain capacitance and the tank's peak fell to 2.34 GHz at tt. We reduced
the differential trim capacitor from 9 to 7.5 um a side, which put the peak between 2.44 and
2.49 GHz over the corners. That tuning was made for a single 2.44 GHz carrier, the bench frequency
of the time, while the product must cover the 2405 to 2480 MHz channels.

## Tank and balun centred on the band

The drvcw AC run at tt showed the drain tank peaking at 2.48 GHz. We set the trim capacitor to
8 um a side, and the peak moved to 2.44 GHz, next to the band centre of 2.4425 GHz. The balun's
lattice is now computed at 2.4425 GHz (15.64 nH and 0.2715 pF for Z0 = 240 ohm, 24 ohm of series
loss for Q = 10). The loaded tank has a Q near 2, so the gain from MOP-MON to the load changes by
less than 0.1 dB across the band at every corner (Driver design runs, Band response).

## Stack in triode with the 240 ohm balun

The balun moved from Z0 = 200 ohm to 240 ohm (576 ohm differential), so the drains see a higher
load and swing further. The first drvstack held the drains at a trough typed in for ss_cold
(0.511 V) in an operating point, and showed the pair 0.008 V and the cascode 0.091 V under their
Vdsat, with the tail keeping 0.057 V.

drvstack is now a transient run at the wanted line (2.404 GHz), at 0.15 V (the plan's driver input)
and 0.17 V (about the largest the chain delivers), and prints the trough and the least vds - vdsat
of the tail, both pair devices and both cascodes over 60 periods of the same run. The chain prints
the same margins over its own window at each corner (Driver design runs, Stack headroom). In the
chain at 4.8 GHz the cascode is 0.10 to 0.22 V under its Vdsat at the trough at every corner, the
pair is up to 0.040 V under it at ss_cold, and the tail keeps only 0.017 to 0.059 V.

The cascode's gate is at VDD, so at the trough its margin is about T - VDD + (Vgs - Vdsat), the
trough less VDD plus roughly its threshold with body effect. That does not depend on its width to
first order. From the drvstack runs (trough plus the cascode's shortfall, the same at both drive
levels) the cascode needs a trough of about 0.54 V at ss_cold, 0.63 V at ss_hot, 0.67 V at tt and
0.71 V at ff_cold. The swing per side must then stay under 0.45 to 0.54 V, where the chain swings
0.51 to 0.64 V, so the drain swing must come down by 1.1 dB (ss_hot) to 2.3 dB (ff_cold). The
plan's 300 ohm drain load and 0.39 V swing met this, and the balun was raised to reach the output
power. At ss_hot the chain holds the output power only 0.77 dB above the specification, so the
swing cannot simply be cut. The ways we see:

- A lower balun ratio (about 400 ohm differential) with more driver current, which needs about
  1.5 dB more from the pair and so more tail current than the 24 mW budget leaves at tt (22.66 mW).
- A driver tail that follows the carrier mobility, so that ss_cold swings no more than ss_hot. The
  bias block copies a fixed reference today.
- No cascode, which frees about 0.2 V of stack (a change to the plan, which needs its review).

None of these is done, and this failure is open. The chain's counter-IM3 stays at 46.1 dBc or
more at every corner with the cascode in triode at the trough, and drvtwotone reads 46.97 dBc at
tt and DT = 3.
