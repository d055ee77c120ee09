.subckt driver VDD VSS MOP MON IBDRV DT1 DT0 EN RFP RFN

* INPUT COUPLING
* 4.5 pF against about 0.3 pF at each pair gate keeps the coupling loss near 0.45 dB
XC1 MOP inp cap_cmim w=55u l=55u
XC2 MON inn cap_cmim w=55u l=55u
* 20 kOhm gate feeds, under 2 MHz high-pass with the coupling caps
XR1 inp pairbias VSS rhigh w=0.5u l=6u b=0
XR2 inn pairbias VSS rhigh w=0.5u l=6u b=0
XCW1 inp VSS cparasitic c=20f
XCW2 inn VSS cparasitic c=20f

* PAIR
* 35 uA/um at the 9 mA top level: about 0.22 V of overdrive, so 0.15 V peak steers 60 to 65% of the tail
XM1 drainp inp tail VSS sg13_lv_nmos w=128u l=0.13u ng=16
XM2 drainn inn tail VSS sg13_lv_nmos w=128u l=0.13u ng=16
XCW3 tail VSS cparasitic c=10f

* CASCODE
* wide for a low Vgs at the 7 mA peak, which lifts the pair drains to 0.45 V at ss_cold
XM3 RFP VDD drainp VSS sg13_lv_nmos w=480u l=0.13u ng=60
XM4 RFN VDD drainn VSS sg13_lv_nmos w=480u l=0.13u ng=60

* LOAD
* 8 nH at Q = 10 is 2.45 kOhm differential, so the tank takes about 19% of the power beside the
* balun's 576 ohm. The inductors are lumped because the PDK has no inductor model.
L1 VDD loadp 8n
R1 loadp RFP 12.3 $ Q of 10 at 2.44 GHz
L2 VDD loadn 8n
R2 loadn RFN 12.3 $ Q of 10 at 2.44 GHz
XC3 RFP RFN cap_cmim w=8u l=8u $ trims the tank with the cascode drains onto the band centre
XCW4 RFP VSS cparasitic c=30f
XCW5 RFN VSS cparasitic c=30f

* TAIL
* Units of 7.5u/0.3u equal to the reference diode: 40, 40 and 80 of them give 2.5, 4.8, 7.0 and
* 9.1 mA for DT = 0 to 3 at tt. At 7.6 uA/um the Vdsat is 0.14 V at ss_cold, and L = 0.3 um gave
* the lowest Vdsat at that current of the lengths tried (0.3, 0.5 and 1 um).
XM5 tail tailbias VSS VSS sg13_lv_nmos w=300u l=0.3u ng=40
XM6 tail gate0 VSS VSS sg13_lv_nmos w=300u l=0.3u ng=40
XM7 tail gate1 VSS VSS sg13_lv_nmos w=600u l=0.3u ng=80

* TAIL SWITCHES
* Each switched gate takes the tail bias through a transmission gate or is pulled to VSS. They
* carry only gate charge, so all are near minimum size.
XM8 dt0b DT0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM9 dt0b DT0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM10 gate0 DT0 tailbias VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM11 gate0 dt0b tailbias VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM12 gate0 dt0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM13 dt1b DT1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM14 dt1b DT1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM15 gate1 DT1 tailbias VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM16 gate1 dt1b tailbias VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM17 gate1 dt1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* TAIL REFERENCE
* The diode's drain sits under a copy of the pair at the pair's current density, so it works at the
* tail's own vds. A plain diode at 0.5 V left the tail about 12% short at ss_cold.
XM18 reference IBDRV VSS VSS sg13_lv_nmos w=7.5u l=0.3u ng=1 $ one tail unit
XM23 IBDRV pairbias reference VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ 33 uA/um at 50 uA, as the pair
* 5 kOhm and 1.35 pF, 23 MHz, keep the tail's 2f ripple out of the reference
XR3 IBDRV tailbias VSS rppd w=0.5u l=10u b=0
XC4 tailbias VSS cap_cmim w=30u l=30u

* PAIR BIAS REPLICA
* The replica runs at 3.7 times the pair's current density, which puts the pair's common source
* about 0.05 V above the tail's Vdsat at ss_cold. It follows the pair's threshold and overdrive
* over the corners instead of VDD.
XM19 mirror tailbias VSS VSS sg13_lv_nmos w=7.5u l=0.3u ng=1 $ one tail unit
* wide and long, to stay saturated with 0.2 V across them at 1.14 V
XM20 mirror mirror VDD VDD sg13_lv_pmos w=24u l=0.5u ng=6
XM21 pairbias mirror VDD VDD sg13_lv_pmos w=48u l=0.5u ng=12 $ twice XM20
XM22 pairbias pairbias VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 $ about 140 uA
XC5 pairbias VSS cap_cmim w=20u l=20u $ 0.6 pF holds the gate bias against the pair's kick-back

* STANDBY
* With IBDRV at VSS the tail is off, but its 1.2 mm still leaked about 8 uA at ff, 85 C with the pair
* on above it. Holding the pair's gates at VSS as well stacks two off devices.
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPDPB pairbias ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ carries only leakage
.ends driver
