model chaincw: the whole chain at the top gain setting with static codes, a CW line at the carrier
.include $ROOT/design/elmtx.spice
.include $ROOT/bench/balun.spice
.param flo=4.8e9

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
VFLO flo_ghz 0 {flo/1e9}

* STATIC CODES
* The clock stays low, so the DAC slave latches hold the codes set for the operating point.
VCK ck 0 0
VDI3 di3r 0 {$DI3*vdd}
VDI2 di2r 0 {$DI2*vdd}
VDI1 di1r 0 {$DI1*vdd}
VDI0 di0r 0 {$DI0*vdd}
VDQ3 dq3r 0 {$DQ3*vdd}
VDQ2 dq2r 0 {$DQ2*vdd}
VDQ1 dq1r 0 {$DQ1*vdd}
VDQ0 dq0r 0 {$DQ0*vdd}
RDI3 di3r di3 50
RDI2 di2r di2 50
RDI1 di1r di1 50
RDI0 di0r di0 50
RDQ3 dq3r dq3 50
RDQ2 dq2r dq2 50
RDQ1 dq1r dq1 50
RDQ0 dq0r dq0 50
$LATCHES

* LO, 0 DBM AVAILABLE FROM EACH 50 OHM SIDE
VLOP lopraw 0 SIN(0 0.632 {flo} 0 0 0)
VLON lonraw 0 SIN(0 0.632 {flo} 0 0 180)
RLOP lopraw lop 50
RLON lonraw lon 50

* ENABLES ON, TRIM AT REST
* The trim pins sit at 0, so the trim codes are 0 and the comparator is off.
VON onraw 0 {vdd}
RON onraw on 1k
VREST restraw 0 0
RREST restraw rest 1k

* TOP GAIN SETTING
VMW mwraw 0 {vdd}
RMW2 mwraw mw2 1k
RMW1 mwraw mw1 1k
RMW0 mwraw mw0 1k
VRL rlraw 0 0
RRL1 rlraw rl1 1k
RRL0 rlraw rl0 1k
VDT dtraw 0 {vdd}
RDT1 dtraw dt1 1k
RDT0 dtraw dt0 1k

IKICK 0 xdut.xdiv.mp PULSE(0 2u 0 10p 10p 200p 1)
XDUT vdd 0 iref ck di3 di2 di1 di0 dq3 dq2 dq1 dq0 lop lon mw2 mw1 mw0 rl1 rl0 dt1 dt0 rfp rfn
+ on on rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest cmp elmtx
XBALUN rfp rfn out balun
RLOAD out 0 100

.control
save v(out) v(flo_ghz)
tran 10p $TSTOP

* CARRIER LINE
* Read over the same periods as the model's long mixer cases, because the divider's bias is still
* settling slowly there.
let tout = 2e-9 / v(flo_ghz)[0]
let t1 = $TSTOP
let t0 = t1 - $PERIODS * tout
let phase = 2 * pi * time / tout
let out_cos = v(out) * cos(phase)
let out_sin = v(out) * sin(phase)
meas tran out_re integ out_cos from=$&t0 to=$&t1
meas tran out_im integ out_sin from=$&t0 to=$&t1
let amplitude = 2 * sqrt(out_re * out_re + out_im * out_im) / (t1 - t0)
let pout_dbm = 10 * log10(amplitude * amplitude / 200 / 1e-3)
print pout_dbm
.endc
.end
