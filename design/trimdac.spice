.subckt trimdac_switch VDD VSS T S SB SRC OUTP OUTN

* BIT BUFFER
* near-minimum static logic; a trim bit changes at most once a decision
XB1N TB T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XB1P TB T VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XB2N TD TB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XB2P TD TB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* STEERING GATES
* GP = NAND(T, SB) and GN = NAND(T, S), low to switch the bit onto its output
XGP1 GP TD GPM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGP2 GPM SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGP3 GP TD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGP4 GP SB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGN1 GN TD GNM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGN2 GNM S VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XGN3 GN TD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XGN4 GN S VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* CURRENT SWITCHES
* The three switches share a well tied to the bit's source node, so they have no body effect and
* SRC stays within 0.2 V of the mirror input. The dump switch has its drain at VSS and its gate on
* the buffered bit. It holds SRC within 0.1 V of its level with the bit on, so an unused bit keeps
* its current and VBP sees the same gate load at every code.
XSWP OUTP GP SRC SRC sg13_lv_pmos w=1u l=0.13u ng=1
XSWN OUTN GN SRC SRC sg13_lv_pmos w=1u l=0.13u ng=1
XSWD VSS TD SRC SRC sg13_lv_pmos w=1u l=0.13u ng=1
.ends trimdac_switch

.subckt trimdac VDD VSS VBP EN T5 T4 T3 T2 T1 T0 OUTP OUTN

* SIGN BUFFER
XS1N SB T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1P SB T5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS2N S SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives five NAND inputs
XS2P S SB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* STEERING
XW4 VDD VSS T4 S SB S4 OUTP OUTN trimdac_switch
XW3 VDD VSS T3 S SB S3 OUTP OUTN trimdac_switch
XW2 VDD VSS T2 S SB S2 OUTP OUTN trimdac_switch
XW1 VDD VSS T1 S SB S1 OUTP OUTN trimdac_switch
XW0 VDD VSS T0 S SB S0 OUTP OUTN trimdac_switch
* The half unit is always steered by the sign, so the levels are (m + 1/2) LSB either side of zero
* and a search that tries its bits half an LSB apart in the two chop states ends within half an LSB.
XWH VDD VSS VDD S SB SH OUTP OUTN trimdac_switch

* BIT SOURCES
* One instance a bit, made of 1u/14u fingers that copy 0.41 uA each from VBP at tt. Narrower
* fingers track the 6u/3u DAC unit worse over the corners (0.5u/7.5u spread the LSB by 20% from
* ss_hot to ff_cold). A finger is 14 um2, about 0.6% of current mismatch, so the 16-finger bit
* against the other 15 keeps a step of more than 0.9 LSB at 3 sigma. VBP at VDD turns them off.
XU4 S4 VBP VDD VDD sg13_lv_pmos w=16u l=14u ng=16
XU3 S3 VBP VDD VDD sg13_lv_pmos w=8u l=14u ng=8
XU2 S2 VBP VDD VDD sg13_lv_pmos w=4u l=14u ng=4
XU1 S1 VBP VDD VDD sg13_lv_pmos w=2u l=14u ng=2
XU0 S0 VBP VDD VDD sg13_lv_pmos w=1u l=14u ng=1
XUH SH VBP VDD VDD sg13_lv_pmos w=1u l=28u ng=1 $ half a finger, as one finger twice as long

* STANDBY CLAMPS
* EN low holds both outputs, and with them the mirror diodes and arrays, at VSS. They only have to
* hold leakage, and the 0.5u channel keeps their own off-state leakage below the bit currents.
XE1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XE1P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCLP OUTP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XCLN OUTN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends trimdac
