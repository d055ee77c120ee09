.subckt div2 VDD VSS LOP LON IBDIV EN LOIP LOIN LOQP LOQN

* BIAS
XMD IBDIV IBDIV VSS VSS sg13_lv_nmos w=16u l=0.26u ng=8 $ 3 uA/um, so the clock gates sit near threshold (0.39 V at tt) and the LO sets the latch current
XCD IBDIV VSS cap_cmim w=50u l=50u $ 3.7 pF holds the termination centre and the tail gates at AC ground

* LO INPUT
XCIP LOP CKP cap_cmim w=45u l=45u $ 3 pF, 11 ohm at 4.7 GHz
XCIN LON CKN cap_cmim w=45u l=45u $ 3 pF, 11 ohm at 4.7 GHz
XRTP CKP IBDIV VSS rppd w=10u l=1.65u b=0 $ 50 ohm termination, wide so contacts stay small
XRTN CKN IBDIV VSS rppd w=10u l=1.65u b=0 $ 50 ohm termination, wide so contacts stay small
XCWCP CKP VSS cparasitic c=10f $ pad to clock devices
XCWCN CKN VSS cparasitic c=10f $ pad to clock devices

* MASTER LATCH
* The clock devices are the latch tails. Their area sets the I/Q phase spread, and their length
* holds the LO-pumped current near 0.85 mA a latch at tt.
XMCMT MST CKP VSS VSS sg13_lv_nmos w=36u l=0.39u ng=18 $ area for phase matching
XMCMH MSH CKN VSS VSS sg13_lv_nmos w=36u l=0.39u ng=18 $ area for phase matching
XMTM1 MN SN MST VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ steers the latch current fully on the other latch's swing
XMTM2 MP SP MST VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ steers the latch current fully on the other latch's swing
XMHM1 MN MP MSH VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ regenerates about 500 times an output period
XMHM2 MP MN MSH VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ regenerates about 500 times an output period
XRMP VDDL MP VSS rppd w=2u l=6u b=0 $ 840 ohm, area for matching
XRMN VDDL MN VSS rppd w=2u l=6u b=0 $ 840 ohm, area for matching
XCWMP MP VSS cparasitic c=5f $ route to slave and I buffer
XCWMN MN VSS cparasitic c=5f $ route to slave and I buffer

* SLAVE LATCH
XMCST SST CKN VSS VSS sg13_lv_nmos w=36u l=0.39u ng=18 $ area for phase matching
XMCSH SSH CKP VSS VSS sg13_lv_nmos w=36u l=0.39u ng=18 $ area for phase matching
XMTS1 SN MP SST VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ steers the latch current fully on the other latch's swing
XMTS2 SP MN SST VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ steers the latch current fully on the other latch's swing
XMHS1 SN SP SSH VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ regenerates about 500 times an output period
XMHS2 SP SN SSH VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ regenerates about 500 times an output period
XRSP VDDL SP VSS rppd w=2u l=6u b=0 $ 840 ohm, area for matching
XRSN VDDL SN VSS rppd w=2u l=6u b=0 $ 840 ohm, area for matching
XCWSP SP VSS cparasitic c=5f $ route to master and Q buffer
XCWSN SN VSS cparasitic c=5f $ route to master and Q buffer

* I BUFFER
XMBI1 LOIN MP BIT VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ switches its tail on the smaller latch swing when hot
XMBI2 LOIP MN BIT VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ switches its tail on the smaller latch swing when hot
XMTI BIT IBDIV VSS VSS sg13_lv_nmos w=360u l=0.26u ng=60 $ 22.5 times the diode, 1.4 mA at tt, saturated at 0.14 V at ss_cold
XRIP VDDL LOIP VSS rppd w=2u l=3.8u b=0 $ 530 ohm, 0.6 V peak differential at the quad gates
XRIN VDDL LOIN VSS rppd w=2u l=3.8u b=0 $ 530 ohm, 0.6 V peak differential at the quad gates
XCWIP LOIP VSS cparasitic c=10f $ route to the mixer
XCWIN LOIN VSS cparasitic c=10f $ route to the mixer

* Q BUFFER
XMBQ1 LOQN SP BQT VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ switches its tail on the smaller latch swing when hot
XMBQ2 LOQP SN BQT VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ switches its tail on the smaller latch swing when hot
XMTQ BQT IBDIV VSS VSS sg13_lv_nmos w=360u l=0.26u ng=60 $ 22.5 times the diode, 1.4 mA at tt, saturated at 0.14 V at ss_cold
XRQP VDDL LOQP VSS rppd w=2u l=3.8u b=0 $ 530 ohm, 0.6 V peak differential at the quad gates
XRQN VDDL LOQN VSS rppd w=2u l=3.8u b=0 $ 530 ohm, 0.6 V peak differential at the quad gates
XCWQP LOQP VSS cparasitic c=10f $ route to the mixer
XCWQN LOQN VSS cparasitic c=10f $ route to the mixer

* STANDBY HEADER
* The latch and buffer loads hang from a PMOS header, off in standby. Without it the buffer tails
* (2 x 360 um) leaked about 9 uA at ff, 85 C with the buffer pairs on above them. 800 um drops about
* 9 mV at the divider's 4.6 mA, which moves only the common mode of the AC-coupled outputs.
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPH VDDL ENB VDD VDD sg13_lv_pmos w=800u l=0.13u ng=80
XCWH VDDL VSS cparasitic c=50f $ load rail
.ends div2
