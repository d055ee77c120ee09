.subckt bias VDD VSS IREF EN LOEN VBP IBDIV IBDRV

* ENABLE LOGIC
* static gates at near-minimum size; EN and LOEN change only at wake and after the trim
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* RUNB = NAND(EN, LOEN) holds the divider and driver currents at VSS
XRUNN1 RUNB LOEN RUNM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRUNN2 RUNM EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XRUNP1 RUNB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRUNP2 RUNB LOEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* REFERENCE SWITCH
* PMOS in its own well tied to the pin, because the reference diode sits at 0.6 to 0.75 V, where an
* NMOS gated from VDD would barely conduct at 1.14 V and a well at VDD would raise the threshold. The
* pin rises by some tens of mV; the diode voltage, which sets every copy, does not move.
XSREF IREF ENB NREF IREF sg13_lv_pmos w=8u l=0.13u ng=2
XPDREF NREF ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the diode off in standby, carries no current

* REFERENCE
* five 2u/2u fingers of 10 uA each, so every NMOS copy below is a whole number of fingers
XMR NREF NREF VSS VSS sg13_lv_nmos w=10u l=2u ng=5

* DAC SOURCE GATE
* 50 uA into five fingers equal to the dac4 unit (6u/3u), so each DAC unit copies 10 uA
XMV VBP NREF VSS VSS sg13_lv_nmos w=10u l=2u ng=5
XPV VBP VBP VDD VDD sg13_lv_pmos w=30u l=3u ng=5
XCW1 VBP VSS cparasitic c=20f $ route to both DACs
XPUVBP VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ takes the DAC and trim sources off in standby

* DIVIDER AND DRIVER CURRENTS
* The mixer load and the divider's latch and buffer loads are rppd. IBDIV is the reference diode's
* VGS across a replica rppd, so the divider holds its swing when rppd is low, and half of IBDRV
* follows it, so the driver's gain makes up part of the mixer's. With all of IBDRV following,
* ss_hot_bcs came out 0.6 dB above ss_hot and the driver pair left saturation at the output trough
* there. The VGS moves by less than 2 mV from -40 to 85 C at 50 uA and is about 9% higher on slow
* transistors, so the currents rise where the output power is lowest.
XMI IBP NREF VSS VSS sg13_lv_nmos w=10u l=2u ng=5
XPI IBP IBP VDD VDD sg13_lv_pmos w=20u l=3u ng=5
XPRF IBDRV IBP VDD VDD sg13_lv_pmos w=10.3u l=3u ng=5 $ the other half, fixed
XPS SENSE IBP VDD VDD sg13_lv_pmos w=20u l=3u ng=5 $ 50 uA, as XPI
XMS SENSE TRACK VSS VSS sg13_lv_nmos w=10u l=2u ng=5 $ equal to XMR, so TRACK settles at its VGS
XME FEED SENSE VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ puts SENSE at 0.47 to 0.62 V, inside XPS's headroom
XRT TRACK VSS VSS rppd w=2u l=72u b=0 $ 9.4 kOhm, 50 uA at tt

* The PMOS copies are 1 um long because 3 um ones put a pole near 40 MHz on FEED, inside the loop.
XPF FEED FEED VDD VDD sg13_lv_pmos w=12u l=1u ng=4 $ keeps FEED 0.39 V above VSS at 64 uA (ss_hot_bcs)
XPT TRACK FEED VDD VDD sg13_lv_pmos w=12u l=1u ng=4 $ equal to XPF
XPD IBDIV FEED VDD VDD sg13_lv_pmos w=12.84u l=1u ng=4 $ 1.07 times the loop, as the fixed copy was
XPR IBDRV FEED VDD VDD sg13_lv_pmos w=6.3u l=1u ng=2 $ half of the old 51.3 uA at ss_hot and ss_cold

* LOOP OFF IN STANDBY
* With the reference gone the loop still held itself at about 6 uA on leakage (SENSE at 0.24 V,
* FEED at 0.83 V), so FEED and IBP go to VDD and SENSE to VSS. Minimum size, they carry no current.
XPUFEED FEED EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPUIBP IBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPDSENSE SENSE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCW2 IBDIV VSS cparasitic c=20f
XCW3 IBDRV VSS cparasitic c=20f

* DIVIDER AND DRIVER OFF
* About 300 ohm each, so the 55 uA that the copies still push in during the trim leaves IBDIV and
* IBDRV under 20 mV, below every tail's threshold
XPDDIV IBDIV RUNB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPDDRV IBDRV RUNB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* LOOP COMPENSATION
* Miller capacitor with a series resistor, sized from a 5 uA kick on TRACK at each corner. The
* capacitor alone rang with a 20 ns period, and a 10 kOhm resistor rang at 1 GHz.
XCC TRACK MILLER cap_cmim w=36u l=36u $ 2 pF
XRZ MILLER SENSE VSS rppd w=0.5u l=10u b=0 $ 5.3 kOhm
.ends bias
