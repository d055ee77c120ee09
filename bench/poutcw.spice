elmtx poutcw: output power at the top gain setting under a CW carrier, with the LO and mixer levels
.include ../design/elmtx.spice
.include balun.spice
.param flo=4.8e9
.csparam carrier={flo/2}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* CONSTANT CODE, I = 14 AND Q = 8, AS IN THE GAIN BENCH
VHIGH high 0 {vdd}
VLOW low 0 0
RDI3 high di3 50
RDI2 high di2 50
RDI1 high di1 50
RDI0 low di0 50
RDQ3 high dq3 50
RDQ2 low dq2 50
RDQ1 low dq1 50
RDQ0 low dq0 50
VCK ckraw 0 PULSE(0 {vdd} 1n 100p 100p 15.525n 31.25n)
RCK ckraw ck 50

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
RMW2 high mw2 1k
RMW1 high mw1 1k
RMW0 high mw0 1k
RRL1 low rl1 1k
RRL0 low rl0 1k
RDT1 high dt1 1k
RDT0 high dt0 1k

* The DAC flip-flops are bistable at the operating point, so their slaves start from the code
* that the first clock edge loads.
.ic v(xdut.xdaci.xf3.sa)=0 v(xdut.xdaci.xf2.sa)=0 v(xdut.xdaci.xf1.sa)=0 v(xdut.xdaci.xf0.sa)={vdd} v(xdut.xdacq.xf3.sa)=0 v(xdut.xdacq.xf2.sa)={vdd} v(xdut.xdacq.xf1.sa)={vdd} v(xdut.xdacq.xf0.sa)={vdd}
IKICK 0 xdut.xdiv.mp PULSE(0 2u 0 10p 10p 200p 1) $ start-up kick, off the divider's balanced point
XDUT vdd 0 iref ck di3 di2 di1 di0 dq3 dq2 dq1 dq0 lop lon mw2 mw1 mw0 rl1 rl0 dt1 dt0 rfp rfn
+ on on rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest cmp elmtx
XBALUN rfp rfn out balun
RLOAD out 0 100

.control
save v(out) v(vdd) i(vdd) v(xdut.mop) v(xdut.mon) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
save v(xdut.xdiv.mp) v(xdut.xdiv.mn) v(xdut.xmix.gip) v(xdut.xmix.gin)
tran 4p 20n 10n 4p
linearize v(out) v(vdd) i(vdd) v(xdut.mop) v(xdut.mon) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(xdut.xdiv.mp) v(xdut.xdiv.mn) v(xdut.xmix.gip) v(xdut.xmix.gin)

* CARRIER LINES
* The 10 ns window holds 24 carrier periods.
let phase = 2 * pi * carrier * time
let out_line = 2 * sqrt(mean(v(out) * cos(phase))^2 + mean(v(out) * sin(phase))^2)
let pout_dbm = 10 * log10(out_line^2 / 200 / 1e-3)
let mixer = v(xdut.mop) - v(xdut.mon)
let mixer_vpk = 2 * sqrt(mean(mixer * cos(phase))^2 + mean(mixer * sin(phase))^2)
let mixer_dc_v = mean(v(xdut.mop) + v(xdut.mon)) / 2
let pdc_mw = -1000 * mean(i(vdd) * v(vdd))

* LO LEVELS
* Peak differential swing at the buffer outputs, at the quad gates and at the master latch
let lo_i = v(xdut.loip) - v(xdut.loin)
let lo_q = v(xdut.loqp) - v(xdut.loqn)
let gate_i = v(xdut.xmix.gip) - v(xdut.xmix.gin)
let latch = v(xdut.xdiv.mp) - v(xdut.xdiv.mn)
let lo_i_vpk = (vecmax(lo_i) - vecmin(lo_i)) / 2
let lo_q_vpk = (vecmax(lo_q) - vecmin(lo_q)) / 2
let gate_i_vpk = (vecmax(gate_i) - vecmin(gate_i)) / 2
let latch_vpk = (vecmax(latch) - vecmin(latch)) / 2
let lo_low_v = vecmin(v(xdut.loip))
print pout_dbm mixer_vpk mixer_dc_v pdc_mw lo_i_vpk lo_q_vpk gate_i_vpk latch_vpk lo_low_v
rusage all
.endc
.end
