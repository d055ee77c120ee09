.subckt mixer_hold VDD VSS HOLD TRIM TRIMB VLOB BIAS
* pin buffer, so the node goes fully to a rail
XI1N HOLDB HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P HOLDB HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI2N LEVEL HOLDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P LEVEL HOLDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* operation: VLOB, near VDD, so the PMOS side carries it
XTON BIAS TRIMB VLOB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTOP BIAS TRIM VLOB VDD sg13_lv_pmos w=1u l=0.13u ng=1
* trim mode: the held level
XTHN BIAS TRIM LEVEL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTHP BIAS TRIMB LEVEL VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends mixer_hold

* I/Q double-balanced mixer on one switched load
.subckt mixer VDD VSS OIP OIN OQP OQN LOIP LOIN LOQP LOQN RL1 RL0 EN TRIM HIP HIN HQP HQN MOP MON

* QUAD GATE BIAS
* 25 uA divider holds the switch gates at 0.95 VDD. Higher keeps more of the array's vds but puts
* the switches deeper into triode at the output trough, about 0.2 dB of output at ss_hot for 0.03 VDD.
* The divider is switched off in standby. Its switch drops under 2 mV, 0.15% of VLOB.
XPBS BTOP ENB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XRBT BTOP VLOB VSS rhigh w=1u l=1.6u b=0 $ about 2.5 kOhm
XRBB VLOB VSS VSS rhigh w=1u l=30u b=0 $ about 45 kOhm
XCB VLOB VSS cap_cmim w=30u l=30u $ 1.35 pF holds VLOB against the LO kick-back
* 20 kOhm gate feeds, 12 ns with the coupling caps, far below the LO
XRGIP BIP GIP VSS rppd w=0.5u l=38u b=0
XRGIN BIN GIN VSS rppd w=0.5u l=38u b=0
XRGQP BQP GQP VSS rppd w=0.5u l=38u b=0
XRGQN BQN GQN VSS rppd w=0.5u l=38u b=0

* TRIM HOLD
* Each gate feed has its own bias node. In operation it takes VLOB; in trim mode it is driven to VDD
* or VSS from its hold pin, so the quads sit in static commutation with the LO stopped. Minimum-size
* gates, because the nodes carry only the feeds' settling current; the switches sit behind the
* 20 kOhm feeds, off the LO path.
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XTRN TRIMB TRIM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTRP TRIMB TRIM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHIP VDD VSS HIP TRIM TRIMB VLOB BIP mixer_hold
XHIN VDD VSS HIN TRIM TRIMB VLOB BIN mixer_hold
XHQP VDD VSS HQP TRIM TRIMB VLOB BQP mixer_hold
XHQN VDD VSS HQN TRIM TRIMB VLOB BQN mixer_hold

* LO COUPLING
* 0.6 pF against about 80 fF of gates, so about 12% of the swing is lost
XCIP LOIP GIP cap_cmim w=20u l=20u
XCIN LOIN GIN cap_cmim w=20u l=20u
XCQP LOQP GQP cap_cmim w=20u l=20u
XCQN LOQN GQN cap_cmim w=20u l=20u

* I QUAD
* 24 um switches keep vgs low at the 1.6 mA peak of the top gain setting; wider ones cost more
* output capacitance than they gained
XMI1 MOP GIP OIP VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMI2 MON GIN OIP VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMI3 MOP GIN OIN VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMI4 MON GIP OIN VSS sg13_lv_nmos w=24u l=0.13u ng=12

* Q QUAD
* The Q quad takes its LO inverted, so the output is I cos - Q sin and the wanted line is the upper sideband
XMQ1 MOP GQN OQP VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMQ2 MON GQP OQP VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMQ3 MOP GQP OQN VSS sg13_lv_nmos w=24u l=0.13u ng=12
XMQ4 MON GQN OQN VSS sg13_lv_nmos w=24u l=0.13u ng=12

* COMMON-SOURCE CAPACITORS
* Each quad source follows the higher LO gate and dipped 0.12 V at every crossing at the top code.
* 1 pF holds it within about 40 mV, which keeps the array near Vdsat + 0.1 V at ss_hot and adds
* 0.7 dB of output at ss_hot. The array's own 0.15 pF of drain is too little.
XCSIP OIP VSS cap_cmim w=26u l=26u $ about 1 pF, six times the array drain
XCSIN OIN VSS cap_cmim w=26u l=26u $ about 1 pF, six times the array drain
XCSQP OQP VSS cap_cmim w=26u l=26u $ about 1 pF, six times the array drain
XCSQN OQN VSS cap_cmim w=26u l=26u $ about 1 pF, six times the array drain

* BASE LOAD
* 185 ohm per side, 0.37 V of drop at the 2 mA top gain current
XRBP VDD MOP VSS rppd w=4u l=2.58u b=0
XRBN VDD MON VSS rppd w=4u l=2.58u b=0

* SWITCHED LOAD LEGS
* The shunt capacitance is not switched, because an off switch would still hang its drain on the
* output. The legs are sized instead from CW runs of the whole chain, so that each RL step is about
* 3 dB at one mirror unit and about half of a unit doubling at eight, with the fixed capacitance (the
* driver input alone is 0.32 pF a side) included. Thermometer coded from RL: A for RL >= 1, B for
* RL >= 2, C for RL = 3.
* leg A, RL >= 1
* The PMOS switches are a fifth to a quarter of each leg's resistance. A trial with double widths
* lost 1 dB of top gain to their capacitance.
XRAP LEGAP MOP VSS rppd w=4u l=2.06u b=0 $ 151 ohm and 52 ohm of switch
XRAN LEGAN MON VSS rppd w=4u l=2.06u b=0
XMAP LEGAP SELA VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8
XMAN LEGAN SELA VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8

* leg B, RL >= 2
XRBXP LEGBP MOP VSS rppd w=4u l=1.77u b=0 $ 132 ohm and 35 ohm of switch
XRBXN LEGBN MON VSS rppd w=4u l=1.77u b=0
XMBP LEGBP SELB VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12
XMBN LEGBN SELB VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12

* leg C, RL = 3
XRCP LEGCP MOP VSS rppd w=4u l=1.32u b=0 $ 103 ohm and 26 ohm of switch
XRCN LEGCN MON VSS rppd w=4u l=1.32u b=0
XMCP LEGCP SELC VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16
XMCN LEGCN SELC VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16

* LEG DECODE
* Static gates at near-minimum size, because RL only changes between packets and the gates drive
* nothing but the leg switches
* SELA = NOR(RL1, RL0)
XNA1 SELA RL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNA2 SELA RL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPA1 NORM RL1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XPA2 SELA RL0 NORM VDD sg13_lv_pmos w=2u l=0.13u
* SELB = NOT RL1
XNB1 SELB RL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPB1 SELB RL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
* SELC = NAND(RL1, RL0)
XNC1 SELC RL1 NANDM VSS sg13_lv_nmos w=1u l=0.13u
XNC2 NANDM RL0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XPC1 SELC RL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPC2 SELC RL0 VDD VDD sg13_lv_pmos w=1u l=0.13u

* WIRING
XWMOP MOP VSS cparasitic c=25f
XWMON MON VSS cparasitic c=25f
XWOIP OIP VSS cparasitic c=10f
XWOIN OIN VSS cparasitic c=10f
XWOQP OQP VSS cparasitic c=10f
XWOQN OQN VSS cparasitic c=10f
XWGIP GIP VSS cparasitic c=8f
XWGIN GIN VSS cparasitic c=8f
XWGQP GQP VSS cparasitic c=8f
XWGQN GQN VSS cparasitic c=8f
.ends mixer
