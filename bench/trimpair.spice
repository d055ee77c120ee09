trimpair: two trim decisions on the I path as a transient with the LO stopped
.include ../design/elmtx.spice
.param period=31.25n start=5.5n rel_tol=1e-3 max_step=2n
.csparam rel_tol={rel_tol}
.csparam max_step={max_step}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* TRIM MODE AT THE TOP GAIN SETTING
VON onraw 0 {vdd}
RON onraw on 1k
VOFF offraw 0 0
ROFF offraw off 1k

* LO AT REST
VLO loraw 0 0
RLOP loraw lop 50
RLON loraw lon 50

* CLOCK
VCK ckraw 0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCK ckraw ck 50

* SEARCH PINS
* Each pin changes 0.5 ns after the clock edge that starts cycle k, as lotrim's flip-flops would,
* and rises through 1 kOhm into 0.1 pF. Cycle c of a decision is k mod 17: state A for c = 0 to 7
* with AZ high, state B for c = 8 to 16, LATCH high in c = 16. The tested I path holds code 8 in
* state A and code 7 in state B; Q holds code 8 with its quad in one state. The first decision
* tries +10 LSB (levels +10.5 in A, +9.5 in B), the second -10 LSB.
BCYCLE cycle 0 V = floor((time - {start}) / {period})
BLOCAL local 0 V = v(cycle) - 17 * floor(v(cycle) / 17)
BSTATEA statea 0 V = (v(cycle) < 0 || v(local) < 7.5) ? 1 : 0
BAZ azraw 0 V = {vdd} * v(statea)
BLATCH latchraw 0 V = (v(cycle) >= 0 && v(local) > 15.5) ? {vdd} : 0
BHIP hipraw 0 V = {vdd} * v(statea)
BHIN hinraw 0 V = {vdd} * (1 - v(statea))
BBIT3 bit3raw 0 V = {vdd} * v(statea)
BBITS bitsraw 0 V = {vdd} * (1 - v(statea))
BSIGN signraw 0 V = v(cycle) > 16.5 ? {vdd} : 0
RAZ azraw az 1k
RLATCH latchraw latch 1k
RHIP hipraw hip 1k
RHIN hinraw hin 1k
RBIT3 bit3raw di3 1k
RBITS bitsraw bits 1k
RSIGN signraw ti5 1k
RTRIM1 bit3raw ti1 1k
RTRIM0 bitsraw ti0 1k
CAZ az 0 0.1p
CLATCH latch 0 0.1p
CHIP hip 0 0.1p
CHIN hin 0 0.1p
CBIT3 di3 0 0.1p
CBITS bits 0 0.1p
CSIGN ti5 0 0.1p
CTRIM1 ti1 0 0.1p
CTRIM0 ti0 0 0.1p

* The DAC slaves start at code 8, the code that the first clock edge loads again.
.ic v(xdut.xdaci.xf3.sa)=0 v(xdut.xdaci.xf2.sa)={vdd} v(xdut.xdaci.xf1.sa)={vdd} v(xdut.xdaci.xf0.sa)={vdd}
.ic v(xdut.xdacq.xf3.sa)=0 v(xdut.xdacq.xf2.sa)={vdd} v(xdut.xdacq.xf1.sa)={vdd} v(xdut.xdacq.xf0.sa)={vdd}

* magnitude 10 (01010) in state A and 9 (01001) in state B, Q trim 0
XDUT vdd 0 iref ck di3 bits bits bits on off off off lop lon on on on off off on on rfp rfn
+ on off on hip hin on off az latch ti5 off on off ti1 ti0 off off off off off off cmp elmtx

.control
* The step and the tolerance were set by a convergence run against half the step and a ten times
* tighter reltol.
option reltol=$&rel_tol
save v(xdut.mop) v(xdut.mon) v(xdut.xcmp.lp) v(xdut.xcmp.ln) v(cmp)
tran 0.5n 1.09u 0 $&max_step
let diff = v(xdut.mop) - v(xdut.mon)
* The comparator sees MOP and MON through its input switches and sampling capacitors, about 14 ns,
* so its samples are read on the capacitor plates.
let plates = v(xdut.xcmp.lp) - v(xdut.xcmp.ln)

* SAMPLING INSTANTS AND STATE MEANS
* AZ opens 0.5 ns after edge 8 (and 25), LATCH rises 0.5 ns after edge 16 (and 33). Each mean
* covers the last two cycles of its state at MOP and MON, one code 7 and one code 8.
let edge = 5e-9
let period_s = 31.25e-9
foreach decision 0 1
  let base = edge + 17 * $decision * period_s + 0.5e-9
  let ta = base + 8 * period_s
  let tb = base + 16 * period_s
  let tread = edge + 17 * ($decision + 1) * period_s - 0.2e-9
  let ta6 = ta - 2 * period_s
  let tb14 = tb - 2 * period_s
  meas tran sa_$decision find plates at=$&ta
  meas tran sb_$decision find plates at=$&tb
  meas tran ma_$decision avg diff from=$&ta6 to=$&ta
  meas tran mb_$decision avg diff from=$&tb14 to=$&tb
  meas tran out_$decision find v(cmp) at=$&tread
end
let sampled_0 = sa_0 - sb_0
let sampled_1 = sa_1 - sb_1
let mean_0 = ma_0 - mb_0
let mean_1 = ma_1 - mb_1

* One trim LSB of chop difference, from the 20 LSB between the two decisions
let lsb_mv = 1000 * (mean_1 - mean_0) / 20
let error_0 = 1000 * (sampled_0 - mean_0) / lsb_mv
let error_1 = 1000 * (sampled_1 - mean_1) / lsb_mv
let ripple_error_lsb = error_0
if abs(error_1) > abs(error_0)
  let ripple_error_lsb = error_1
end

* DECISIONS
* CMP must be high exactly where state A's mean is above state B's.
let decision_errors = 0
if (out_0 > 0.6) ne (mean_0 > 0)
  let decision_errors = decision_errors + 1
end
if (out_1 > 0.6) ne (mean_1 > 0)
  let decision_errors = decision_errors + 1
end
let mean_0_mv = 1000 * mean_0
let mean_1_mv = 1000 * mean_1
print mean_0_mv mean_1_mv error_0 error_1 out_0 out_1
print lsb_mv ripple_error_lsb decision_errors
rusage all
.endc
.end
