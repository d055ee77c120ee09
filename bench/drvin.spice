drvin: driver input admittance at the carrier, top tail level, balun load
.include balun.spice

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ibdrv 53u
RB vdd ibdrv 1meg
VDT vdt 0 {vdd}
RDT1 vdt dt1 1k
RDT0 vdt dt0 1k

* DIFFERENTIAL DRIVE
* The inputs sit at the mixer's DC level at the top setting, about 0.75 V.
VMP mop 0 dc 0.75 ac 0.5
VMN mon 0 dc 0.75 ac 0.5 180

Xdut vdd 0 mop mon ibdrv dt1 dt0 vdd rfp rfn driver
Xbalun rfp rfn out balun
RLOAD out 0 100

.control
ac lin 3 2.405g 2.48g
let admittance = -i(vmp) / v(mop)
let input_pf = 1e12 * imag(admittance) / (2 * pi * frequency)
let input_us = 1e6 * real(admittance)
meas ac input_c_pf find input_pf at=2.4425g
meas ac input_g_us find input_us at=2.4425g
.endc

.end
