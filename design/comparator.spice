* Trim comparator, auto-zeroed four-stage preamplifier and clocked latch
.subckt comparator VDD VSS VBP MOP MON EN AZ LATCH OUT

* ENABLE AND CLOCKS
* Static gates at near-minimum size, because they drive only switch gates.
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* RSTB = NOR(AZ, ENB), low while the stages are zeroed and in standby
XRSN1 RSTB AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRSN2 RSTB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRSP1 RSTM AZ VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XRSP2 RSTB ENB RSTM VDD sg13_lv_pmos w=2u l=0.13u ng=1
* LATI = AND(LATCH, EN)
XLBN1 LATB LATCH LBM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLBN2 LBM EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLBP1 LATB LATCH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XLBP2 LATB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XLIN LATI LATB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the latch tail and four precharge gates
XLIP LATI LATB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* INPUT SWITCHES
* PMOS, because the inputs sit 0.3 to 0.45 V below VDD where an NMOS barely conducts. The switch
* resistance is in series with the floating gate in the compare phase, so its noise reaches the
* input in full. 8 um (0.5 kOhm at tt, 0.9 kOhm at ss_hot) is a trade between that noise and the
* load at MOP and MON, which sit on the shared drains.
XSIP MOP ENB LP VDD sg13_lv_pmos w=8u l=0.13u ng=4
XSIN MON ENB LN VDD sg13_lv_pmos w=8u l=0.13u ng=4
* In standby the capacitor plates go to VDD, so the open switches have no forward bias at any swing.
XPLP LP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPLN LN EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XWMOP MOP VSS cparasitic c=2f $ stub from the mixer output
XWMON MON VSS cparasitic c=2f $ stub from the mixer output

* SAMPLING CAPACITORS
* 7 pF a side, for a reset noise near 40 uV differential with the first stage's own noise
XCSP G1P LP cap_cmim w=68u l=68u
XCSN G1N LN cap_cmim w=68u l=68u

* BIAS
XPB PB VBP VDD VDD sg13_lv_pmos w=6u l=3u ng=1 $ one DAC unit, 10 uA
XPBS NB ENB PB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNB NB NB VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ 0.1 V of overdrive at 10 uA, for the tails' headroom
XNBO NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds every tail off in standby

* STAGE 1
* Each stage is zeroed by closing its gates onto its own drains, so the coupling capacitor ahead of
* it stores the previous stage's output together with this stage's offset and no common-mode
* reference is needed. The stage sits at VDD - 0.4 V either way. The zeroing switches sit in wells
* tied to the drains: at ss_cold a well at VDD left those of stages 2 and 3 at 230 kOhm.
XT1 S1 NB VSS VSS sg13_lv_nmos w=32u l=1u ng=16 $ 80 uA, eight times the diode, for the noise
XM1P O1N G1P S1 VSS sg13_lv_nmos w=40u l=0.5u ng=8 $ moderate inversion at 40 uA
XM1N O1P G1N S1 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XR1P VDD O1P VSS rppd w=2u l=77u b=0 $ 10 kOhm, 0.4 V at 40 uA
XR1N VDD O1N VSS rppd w=2u l=77u b=0
XZ1P G1P RSTB O1N O1N sg13_lv_pmos w=4u l=0.13u ng=2 $ with the input switch, an input time constant of 12 to 27 ns while zeroing
XZ1N G1N RSTB O1P O1P sg13_lv_pmos w=4u l=0.13u ng=2
XF1 O1P O1N cap_cmim w=33u l=33u $ 1.6 pF across, a 5 MHz differential pole

* STAGE 2
XC2P G2P O1P cap_cmim w=26u l=26u $ 1 pF, its reset noise is divided by the first stage's gain
XC2N G2N O1N cap_cmim w=26u l=26u
XT2 S2 NB VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ 10 uA
XM2P O2N G2P S2 VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM2N O2P G2N S2 VSS sg13_lv_nmos w=4u l=0.5u ng=1
XR2P VDD O2P VSS rppd w=0.5u l=155u b=0 $ 80 kOhm, 0.4 V at 5 uA
XR2N VDD O2N VSS rppd w=0.5u l=155u b=0
XZ2P G2P RSTB O2N O2N sg13_lv_pmos w=1u l=0.13u ng=1
XZ2N G2N RSTB O2P O2P sg13_lv_pmos w=1u l=0.13u ng=1
XF2 O2P O2N cap_cmim w=23u l=23u $ 0.8 pF across, a 1.2 MHz pole that sets the noise band

* STAGE 3
XC3P G3P O2P cap_cmim w=18u l=18u $ 0.5 pF
XC3N G3N O2N cap_cmim w=18u l=18u
XT3 S3 NB VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ 10 uA
XM3P O3N G3P S3 VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM3N O3P G3N S3 VSS sg13_lv_nmos w=4u l=0.5u ng=1
XR3P VDD O3P VSS rppd w=0.5u l=155u b=0 $ 80 kOhm
XR3N VDD O3N VSS rppd w=0.5u l=155u b=0
XZ3P G3P RSTB O3N O3N sg13_lv_pmos w=1u l=0.13u ng=1
XZ3N G3N RSTB O3P O3P sg13_lv_pmos w=1u l=0.13u ng=1
XF3 O3P O3N cap_cmim w=12u l=12u $ 0.2 pF across, a 5 MHz pole

* STAGE 4
* A fourth stage, because at ss_hot_bcs three gave a gain of only 80 and the latch offset showed.
XC4P G4P O3P cap_cmim w=18u l=18u $ 0.5 pF
XC4N G4N O3N cap_cmim w=18u l=18u
XT4 S4 NB VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ 10 uA
XM4P O4N G4P S4 VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM4N O4P G4N S4 VSS sg13_lv_nmos w=4u l=0.5u ng=1
XR4P VDD O4P VSS rppd w=0.5u l=155u b=0 $ 80 kOhm
XR4N VDD O4N VSS rppd w=0.5u l=155u b=0
XZ4P G4P RSTB O4N O4N sg13_lv_pmos w=1u l=0.13u ng=1
XZ4N G4N RSTB O4P O4P sg13_lv_pmos w=1u l=0.13u ng=1
XF4 O4P O4N cap_cmim w=12u l=12u $ 0.2 pF across, so the latch sees no wideband noise

* LATCH
* CMP is high when state A was above state B. The stages see B minus A, so the latch takes their
* outputs crossed.
XLT LX LATI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XL1 D1 O4N LX VSS sg13_lv_nmos w=8u l=1u ng=2 $ 8 um2 for a few mV of offset, which the stages divide by 300 or more
XL2 D2 O4P LX VSS sg13_lv_nmos w=8u l=1u ng=2
XL3 QN QP D1 VSS sg13_lv_nmos w=2u l=0.25u ng=1 $ longer than minimum for the offset they add in regeneration
XL4 QP QN D2 VSS sg13_lv_nmos w=2u l=0.25u ng=1
XL5 QN QP VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1
XL6 QP QN VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1
XL7 QN LATI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL8 QP LATI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL9 D1 LATI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL10 D2 LATI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* HOLD
* Inverters take the latch outputs to a NOR set-reset latch, which keeps the decision while the
* latch precharges. Without them the held state loaded the two latch outputs unequally and shifted
* the trip point by 60 uV towards the previous decision.
XBSN SETI QN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBSP SETI QN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XBRN RESI QP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBRP RESI QP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XH1N1 Q RESI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH1N2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH1P1 HM1 RESI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XH1P2 Q QB HM1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XH2N1 QB SETI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH2N2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XH2P1 HM2 SETI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XH2P2 QB Q HM2 VDD sg13_lv_pmos w=2u l=0.13u ng=1

* OUTPUT
* OUT = AND(Q, EN), low in standby and in normal operation
XON1 OUTB Q OM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XON2 OM EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOP1 OUTB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOP2 OUTB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XOIN OUT OUTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOIP OUT OUTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* WIRING
XWG1P G1P VSS cparasitic c=5f
XWG1N G1N VSS cparasitic c=5f
XWO1P O1P VSS cparasitic c=5f
XWO1N O1N VSS cparasitic c=5f
XWO4P O4P VSS cparasitic c=3f
XWO4N O4N VSS cparasitic c=3f
.ends comparator
