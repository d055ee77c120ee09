trimsearch: start-up LO-leakage trim search on operating points, one mismatch sample a run
.include ../design/elmtx.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* TRIM MODE AT THE TOP GAIN SETTING
* EN high, LOEN low (divider and driver off), TRIM high, MW = 111, RL = 00, DT = 11. AZ stays
* high, so the comparator sits in its zero phase with every node defined.
VON onraw 0 {vdd}
RON onraw on 1k
VOFF offraw 0 0
ROFF offraw off 1k

* LO AT REST
VLO loraw 0 0
RLOP loraw lop 50
RLON loraw lon 50

* SEARCH CONTROLS
* Each decision is two operating points, CHOP at state A and at state B. A DC sweep of CHOP took
* gmin stepping at its first point, which ignores the hints below. TEST picks the path (0 for I). SCALE holds state A and sets codes 15 and 0 in place of
* 8 and 7, which gives the path's full scale.
VTEST test 0 0
VCHOP chop 0 0
VSCALE scale 0 0
BSTATEB stateb 0 V = (v(chop) > 0.6 && v(scale) < 0.6) ? 1 : 0

* HOLD PINS
* In state A the tested path's P side is switched onto MOP. The other quad is held in one state.
BHIP hipraw 0 V = v(test) < 0.6 ? (v(stateb) < 0.5 ? {vdd} : 0) : {vdd}
BHIN hinraw 0 V = v(test) < 0.6 ? (v(stateb) < 0.5 ? 0 : {vdd}) : 0
BHQN hqnraw 0 V = v(test) > 0.6 ? (v(stateb) < 0.5 ? {vdd} : 0) : 0
BHQP hqpraw 0 V = v(test) > 0.6 ? (v(stateb) < 0.5 ? 0 : {vdd}) : {vdd}
RHIP hipraw hip 1k
RHIN hinraw hin 1k
RHQP hqpraw hqp 1k
RHQN hqnraw hqn 1k

* DAC CODES
* With the clock high each DAC slave follows its master, and the master's keeper holds whatever
* bit it had, so the bench sets each master through 1 kOhm (the keeper is a 0.3 um device). The
* tested path holds code 8 in state A and 7 in state B (15 and 0 for the full scale), the held path
* sits at 8.
VCK ckraw 0 {vdd}
RCK ckraw ck 50
BTESTED tested 0 V = v(scale) > 0.6 ? (v(chop) < 0.6 ? 15 : 0) : (v(chop) < 0.6 ? 8 : 7)
BAI3 ai3 0 V = v(test) < 0.6 ? {vdd} * (floor((v(tested) + 0.5) / 8) - 2 * floor((v(tested) + 0.5) / 16)) : {vdd}
BAI2 ai2 0 V = v(test) < 0.6 ? {vdd} * (floor((v(tested) + 0.5) / 4) - 2 * floor((v(tested) + 0.5) / 8)) : 0
BAI1 ai1 0 V = v(test) < 0.6 ? {vdd} * (floor((v(tested) + 0.5) / 2) - 2 * floor((v(tested) + 0.5) / 4)) : 0
BAI0 ai0 0 V = v(test) < 0.6 ? {vdd} * (floor(v(tested) + 0.5) - 2 * floor((v(tested) + 0.5) / 2)) : 0
BAQ3 aq3 0 V = v(test) > 0.6 ? {vdd} * (floor((v(tested) + 0.5) / 8) - 2 * floor((v(tested) + 0.5) / 16)) : {vdd}
BAQ2 aq2 0 V = v(test) > 0.6 ? {vdd} * (floor((v(tested) + 0.5) / 4) - 2 * floor((v(tested) + 0.5) / 8)) : 0
BAQ1 aq1 0 V = v(test) > 0.6 ? {vdd} * (floor((v(tested) + 0.5) / 2) - 2 * floor((v(tested) + 0.5) / 4)) : 0
BAQ0 aq0 0 V = v(test) > 0.6 ? {vdd} * (floor(v(tested) + 0.5) - 2 * floor((v(tested) + 0.5) / 2)) : 0
RAI3 ai3 xdut.xdaci.xf3.ma 1k
RAI2 ai2 xdut.xdaci.xf2.ma 1k
RAI1 ai1 xdut.xdaci.xf1.ma 1k
RAI0 ai0 xdut.xdaci.xf0.ma 1k
RAQ3 aq3 xdut.xdacq.xf3.ma 1k
RAQ2 aq2 xdut.xdacq.xf2.ma 1k
RAQ1 aq1 xdut.xdacq.xf1.ma 1k
RAQ0 aq0 xdut.xdacq.xf0.ma 1k

* TRIM CODES
* Sign and magnitude of each path's level in state A and in state B, as plain numbers. Each bit
* is read with half a unit added, so a level a hair under its integer does not drop a bit.
VSIGNAI signai 0 0
VMAGAI magai 0 0
VSIGNBI signbi 0 0
VMAGBI magbi 0 0
VSIGNAQ signaq 0 0
VMAGAQ magaq 0 0
VSIGNBQ signbq 0 0
VMAGBQ magbq 0 0
BSIGNI signi 0 V = v(stateb) < 0.5 ? v(signai) : v(signbi)
BMAGI magi 0 V = v(stateb) < 0.5 ? v(magai) : v(magbi)
BSIGNQ signq 0 V = v(stateb) < 0.5 ? v(signaq) : v(signbq)
BMAGQ magq 0 V = v(stateb) < 0.5 ? v(magaq) : v(magbq)
BTI5 ti5raw 0 V = {vdd} * v(signi)
BTI4 ti4raw 0 V = {vdd} * (floor((v(magi) + 0.5) / 16) - 2 * floor((v(magi) + 0.5) / 32))
BTI3 ti3raw 0 V = {vdd} * (floor((v(magi) + 0.5) / 8) - 2 * floor((v(magi) + 0.5) / 16))
BTI2 ti2raw 0 V = {vdd} * (floor((v(magi) + 0.5) / 4) - 2 * floor((v(magi) + 0.5) / 8))
BTI1 ti1raw 0 V = {vdd} * (floor((v(magi) + 0.5) / 2) - 2 * floor((v(magi) + 0.5) / 4))
BTI0 ti0raw 0 V = {vdd} * (floor((v(magi) + 0.5) / 1) - 2 * floor((v(magi) + 0.5) / 2))
BTQ5 tq5raw 0 V = {vdd} * v(signq)
BTQ4 tq4raw 0 V = {vdd} * (floor((v(magq) + 0.5) / 16) - 2 * floor((v(magq) + 0.5) / 32))
BTQ3 tq3raw 0 V = {vdd} * (floor((v(magq) + 0.5) / 8) - 2 * floor((v(magq) + 0.5) / 16))
BTQ2 tq2raw 0 V = {vdd} * (floor((v(magq) + 0.5) / 4) - 2 * floor((v(magq) + 0.5) / 8))
BTQ1 tq1raw 0 V = {vdd} * (floor((v(magq) + 0.5) / 2) - 2 * floor((v(magq) + 0.5) / 4))
BTQ0 tq0raw 0 V = {vdd} * (floor((v(magq) + 0.5) / 1) - 2 * floor((v(magq) + 0.5) / 2))
RTI5 ti5raw ti5 1k
RTI4 ti4raw ti4 1k
RTI3 ti3raw ti3 1k
RTI2 ti2raw ti2 1k
RTI1 ti1raw ti1 1k
RTI0 ti0raw ti0 1k
RTQ5 tq5raw tq5 1k
RTQ4 tq4raw tq4 1k
RTQ3 tq3raw tq3 1k
RTQ2 tq2raw tq2 1k
RTQ1 tq1raw tq1 1k
RTQ0 tq0raw tq0 1k

XDUT vdd 0 iref ck off off off off off off off off lop lon on on on off off on on rfp rfn
+ on off on hip hin hqp hqn on off ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 cmp elmtx

.control
* Newton from zero never converged on this circuit, and every point went on to gmin stepping after
* 100 wasted iterations. Hints from the tt operating point saved them at tt without mismatch only,
* so each point starts with gmin stepping (about 150 iterations).
option noopiter

* Every vector is made before the first analysis, so it lives in the const plot and keeps its
* value across the operating points.
let high = 0
let weights = vector(5)
let weights[0] = 16
let weights[1] = 8
let weights[2] = 4
let weights[3] = 2
let weights[4] = 1
let sign = 0
let magnitude = 0
let trial = 0
let sign_b = 0
let magnitude_b = 0
let step = 0
let path_index = 0
let difference = 0
let decision = 0
let kept = 0
let full = 0
let code = 0
let code_i = 0
let code_q = 0
let residual_i = 0
let residual_q = 0
let ops = 0
let sample_a = 0
let trim_residual_pct = 0

op
let high = v(vdd)

foreach path i q
  let level = path_index * high
  alter vtest dc = $&level
  alter vscale dc = 0
  let sign = 0
  let magnitude = 0
  let step = 0

  * SAR
  * Step 0 sets the sign, steps 1 to 5 try the magnitude bits, step 6 reads the kept code in both
  * states and step 7 the full scale. State A holds the trial level and state B the level one LSB
  * below it, so the difference tests the integer between them.
  while step < 8
    let trial = magnitude
    if step > 0
      if step < 6
        let trial = magnitude + weights[step - 1]
      end
    end
    let sign_b = sign
    let magnitude_b = trial
    if step < 6
      if trial = 0
        let sign_b = 1 - sign
      else
        let magnitude_b = trial - 1
      end
    end
    alter vsigna{$path} dc = $&sign
    alter vmaga{$path} dc = $&trial
    alter vsignb{$path} dc = $&sign_b
    alter vmagb{$path} dc = $&magnitude_b
    if step = 7
      alter vscale dc = $&high
    end

    alter vchop dc = 0
    op
    let sample_a = v(xdut.mop) - v(xdut.mon)
    alter vchop dc = $&high
    op
    let difference = sample_a - (v(xdut.mop) - v(xdut.mon))
    let ops = ops + 2

    * DECISION
    * A positive difference means the path's P side is short of current.
    let decision = 0
    if difference > 0
      let decision = 1
    end
    if step = 0
      let sign = 1 - decision
    end
    if step > 0
      if step < 6
        if decision = 1 - sign
          let magnitude = trial
        end
      end
    end
    if step = 6
      let kept = difference
    end
    if step = 7
      let full = difference
    end
    let step = step + 1
  end

  * RESIDUAL
  * With the kept code in both states the chop difference is twice the path's differential current
  * through the load, and the full-scale step (codes 15 against 0, state A) is twice the full-scale
  * tone current.
  let code = magnitude * (1 - 2 * sign)
  if path_index = 0
    let residual_i = 100 * kept / full
    let code_i = code
  else
    let residual_q = 100 * kept / full
    let code_q = code
  end
  let path_index = path_index + 1
end

let trim_residual_pct = residual_q
if abs(residual_i) > abs(residual_q)
  let trim_residual_pct = residual_i
end
print code_i code_q residual_i residual_q ops
print trim_residual_pct
rusage all
.endc
.end
