.subckt dac4_flop VDD VSS D CKN CKP GP GN

* MASTER, OPEN WHILE CK IS LOW
* Logic at near-minimum size. The keepers (0.3u) are weaker than the pass gates, and the clocked
* keeper is open whenever its pass gate conducts, so a new bit never fights them.
XT1N D CKN MA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT1P D CKP MA VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XI1N MB MA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P MB MA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI2N MC MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P MC MB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XT2N MC CKP MA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT2P MC CKN MA VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* SLAVE, OPEN WHILE CK IS HIGH
XT3N MB CKP SA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XT3P MB CKN SA VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XI3N SB SA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P SB SA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI4N SC SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI4P SC SB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XT4N SC CKN SA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT4P SC CKP SA VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* SWITCH DRIVERS
* Strong pull-down (1u) and weak pull-up (0.3u/0.26u): the switch being turned on moves first,
* so the pair makes before it breaks and the unit sources never lose their drain.
XDPN GP SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDPP GP SB VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XDNN GN SA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDNP GN SA VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
.ends dac4_flop

.subckt dac4 VDD VSS CK D3 D2 D1 D0 VBP OUTP OUTN

* CLOCK
* two inverters drive the 16 pass gates and keepers of the four latches
XCKAN CKN CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCKAP CKN CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCKBN CKP CKN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCKBP CKP CKN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCW1 CKN VSS cparasitic c=10f
XCW2 CKP VSS cparasitic c=10f

* BIT LATCHES
XF3 VDD VSS D3 CKN CKP GP3 GN3 dac4_flop
XF2 VDD VSS D2 CKN CKP GP2 GN2 dac4_flop
XF1 VDD VSS D1 CKN CKP GP1 GN1 dac4_flop
XF0 VDD VSS D0 CKN CKP GP0 GN0 dac4_flop

* CURRENT SWITCHES
* Each pair sits in its own well tied to its source node, which removes the body effect that
* otherwise left the switches saturated. Widths follow the bit weight (1u for a 10 uA unit), so every
* switch drops about 0.1 V.
XSP3 OUTP GP3 S3 S3 sg13_lv_pmos w=8u l=0.13u ng=4
XSN3 OUTN GN3 S3 S3 sg13_lv_pmos w=8u l=0.13u ng=4
XSP2 OUTP GP2 S2 S2 sg13_lv_pmos w=4u l=0.13u ng=2
XSN2 OUTN GN2 S2 S2 sg13_lv_pmos w=4u l=0.13u ng=2
XSP1 OUTP GP1 S1 S1 sg13_lv_pmos w=2u l=0.13u ng=1
XSN1 OUTN GN1 S1 S1 sg13_lv_pmos w=2u l=0.13u ng=1
XSP0 OUTP GP0 S0 S0 sg13_lv_pmos w=1u l=0.13u ng=1
XSN0 OUTN GN0 S0 S0 sg13_lv_pmos w=1u l=0.13u ng=1

* always-on copies, so that the standing units see the same drain voltage as the bit units
XSPS OUTP VSS SP SP sg13_lv_pmos w=5u l=0.13u ng=2
XSNS OUTN VSS SN SN sg13_lv_pmos w=5u l=0.13u ng=2

* UNIT SOURCES
* 6u/3u at 10 uA keeps one unit near 0.36% (1 sigma) and its Vdsat near 0.3 V, which leaves the
* bit-3 units about 0.15 V of margin at ss_hot. There is no cascode: the 3u channel moves the current
* by about 0.2% for 0.1 V of output swing, and the -3fBB line with ideal current sources in place
* of the DAC came out the same. Every unit is its own instance.
XU3a S3 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU3b S3 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU3c S3 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU3d S3 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU3e S3 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU3f S3 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU3g S3 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU3h S3 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU2a S2 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU2b S2 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU2c S2 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU2d S2 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU1a S1 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU1b S1 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XU0a S0 VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1

* STANDING SOURCES
* five units on each output give the 50 uA that keeps the diode out of weak inversion
XUPa SP VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XUPb SP VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XUPc SP VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XUPd SP VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XUPe SP VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XUNa SN VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XUNb SN VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XUNc SN VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XUNd SN VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
XUNe SN VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1
.ends dac4
