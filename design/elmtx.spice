* elmtx transmit chain, top level
.subckt elmtx VDD VSS IREF CK DI3 DI2 DI1 DI0 DQ3 DQ2 DQ1 DQ0 LOP LON MW2 MW1 MW0 RL1 RL0 DT1 DT0 RFP RFN

* BIAS
XBIAS VDD VSS IREF VBP IBDIV IBDRV bias

* BASEBAND
XDACI VDD VSS CK DI3 DI2 DI1 DI0 VBP IIP IIN dac4
XDACQ VDD VSS CK DQ3 DQ2 DQ1 DQ0 VBP IQP IQN dac4
XCORE VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN MW2 MW1 MW0 bbcore

* LO
XDIV VDD VSS LOP LON IBDIV LOIP LOIN LOQP LOQN div2

* RF
XMIX VDD VSS OIP OIN OQP OQN LOIP LOIN LOQP LOQN RL1 RL0 MOP MON mixer
XDRV VDD VSS MOP MON IBDRV DT1 DT0 RFP RFN driver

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
