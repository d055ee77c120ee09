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
* 50 uA through a PMOS diode of five 4u/3u fingers, copied at 1.07 into each output, where the
* divider and driver were sized for 53.5 uA
XMI IBP IREF VSS VSS sg13_lv_nmos w=10u l=2u ng=5
XPI IBP IBP VDD VDD sg13_lv_pmos w=20u l=3u ng=5
XPD IBDIV IBP VDD VDD sg13_lv_pmos w=21.4u l=3u ng=5
XPR IBDRV IBP VDD VDD sg13_lv_pmos w=21.4u l=3u ng=5
XCW2 IBDIV VSS cparasitic c=20f
XCW3 IBDRV VSS cparasitic c=20f
.ends bias
