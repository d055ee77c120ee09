* elmtx transmit chain, top level
.subckt elmtx VDD VSS IREF CK DI3 DI2 DI1 DI0 DQ3 DQ2 DQ1 DQ0 LOP LON MW2 MW1 MW0 RL1 RL0 DT1 DT0 RFP RFN
+ EN LOEN TRIM HIP HIN HQP HQN AZ LATCH TI5 TI4 TI3 TI2 TI1 TI0 TQ5 TQ4 TQ3 TQ2 TQ1 TQ0 CMP

* BIAS
XBIAS VDD VSS IREF EN LOEN VBP IBDIV IBDRV bias

* BASEBAND
XCKG VDD VSS CK EN CKG ckgate
XDACI VDD VSS CKG DI3 DI2 DI1 DI0 VBP IIP IIN dac4
XDACQ VDD VSS CKG DQ3 DQ2 DQ1 DQ0 VBP IQP IQN dac4
XCORE VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN MW2 MW1 MW0 bbcore

* LO-LEAKAGE TRIM
XTRI VDD VSS VBP EN TI5 TI4 TI3 TI2 TI1 TI0 IIP IIN trimdac
XTRQ VDD VSS VBP EN TQ5 TQ4 TQ3 TQ2 TQ1 TQ0 IQP IQN trimdac
XCMP VDD VSS VBP MOP MON TRIM AZ LATCH CMP comparator

* LO
XDIV VDD VSS LOP LON IBDIV EN LOIP LOIN LOQP LOQN div2

* RF
XMIX VDD VSS OIP OIN OQP OQN LOIP LOIN LOQP LOQN RL1 RL0 EN TRIM HIP HIN HQP HQN MOP MON mixer
XDRV VDD VSS MOP MON IBDRV DT1 DT0 EN RFP RFN driver

* WIRING
* DAC to core and core to quads run about 100 um each
XWIIP IIP VSS cparasitic c=15f
XWIIN IIN VSS cparasitic c=15f
XWIQP IQP VSS cparasitic c=15f
XWIQN IQN VSS cparasitic c=15f
XWOIP OIP VSS cparasitic c=15f
XWOIN OIN VSS cparasitic c=15f
XWOQP OQP VSS cparasitic c=15f
XWOQN OQN VSS cparasitic c=15f
* divider to quads, about 150 um
XWLIP LOIP VSS cparasitic c=20f
XWLIN LOIN VSS cparasitic c=20f
XWLQP LOQP VSS cparasitic c=20f
XWLQN LOQN VSS cparasitic c=20f
* mixer to driver, short
XWMOP MOP VSS cparasitic c=10f
XWMON MON VSS cparasitic c=10f
.ends elmtx
