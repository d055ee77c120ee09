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
the differential trim capacitor from 9 to 7.5 um a side. The output at 2.44 GHz is highest with
the peak slightly above it, because the response of the 200 ohm balun fell with frequency. The
peak then lay between 2.44 and 2.49 GHz over the corners. It has not been measured with the
240 ohm balun.

## Stack in triode with the 240 ohm balun

The balun moved from Z0 = 200 ohm to 240 ohm (576 ohm differential). The drains now see a higher
load, and the drvcw trough at 0.15 V and ss_cold fell from 0.626 V to 0.511 V. drvstack at that
trough (`--at trough=0.511`, because the deck still defaults to 0.626 V) shows the tail with
0.057 V of margin, the pair 0.008 V under its Vdsat and the cascode 0.091 V under its Vdsat. The
counter-IM3 margin at DT = 3 fell to 0.4 dB at ss_cold and 0.9 dB at tt at the same time. The
driver has not been changed for the new balun, and this failure is open.
