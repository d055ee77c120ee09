.subckt ckgate VDD VSS CK EN CKG
* NAND and inverter, sized to drive the two DACs' clock inverters (about 12 fF with their route)
XN1 CKGB CK MID VSS sg13_lv_nmos w=2u l=0.13u ng=1
XN2 MID EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XP1 CKGB CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XP2 CKGB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XIN CKG CKGB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP CKG CKGB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XCW CKG VSS cparasitic c=10f $ route to both DACs
.ends ckgate
