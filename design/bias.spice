.subckt bias VDD VSS IREF VBP IBDIV IBDRV

* REFERENCE
* five 2u/2u fingers of 10 uA each, so every NMOS copy below is a whole number of fingers
XMR IREF IREF VSS VSS sg13_lv_nmos w=10u l=2u ng=5

* DAC SOURCE GATE
* 50 uA into five fingers equal to the dac4 unit (6u/3u), so each DAC unit copies 10 uA
XMV VBP IREF VSS VSS sg13_lv_nmos w=10u l=2u ng=5
XPV VBP VBP VDD VDD sg13_lv_pmos w=30u l=3u ng=5
XCW1 VBP VSS cparasitic c=20f $ route to both DACs

* DIVIDER AND DRIVER CURRENTS
* The mixer load and the divider's latch and buffer loads are rppd. IBDIV is the reference diode's
* VGS across a replica rppd, so the divider holds its swing when rppd is low, and half of IBDRV
* follows it, so the driver's gain makes up part of the mixer's. With all of IBDRV following,
* ss_hot_bcs came out 0.6 dB above ss_hot and the driver pair left saturation at the output trough
* there. The VGS moves by less than 2 mV from -40 to 85 C at 50 uA and is about 9% higher on slow
* transistors, so the currents rise where the output power is lowest.
XMI IBP IREF VSS VSS sg13_lv_nmos w=10u l=2u ng=5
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
XCW2 IBDIV VSS cparasitic c=20f
XCW3 IBDRV VSS cparasitic c=20f

* LOOP COMPENSATION
* Miller capacitor with a series resistor, sized from a 5 uA kick on TRACK at each corner. The
* capacitor alone rang with a 20 ns period, and a 10 kOhm resistor rang at 1 GHz.
XCC TRACK MILLER cap_cmim w=36u l=36u $ 2 pF
XRZ MILLER SENSE VSS rppd w=0.5u l=10u b=0 $ 5.3 kOhm
.ends bias
