divstart: LO divider start-up from its operating point

.param flo=4.8e9

* SUPPLY AND BIAS
* The divider's current comes from the bias block, which sets it against a replica of the
* divider's rppd loads. The driver's copy goes into a diode in place of the driver.
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
XLDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=10u l=2u ng=5

* LO frequency in GHz, read by the control block
VFLO flo_ghz 0 {flo/1e9}

* LO, SWITCHED ON AT ZERO
* The sine starts at t=0 from zero, so the operating point sees no LO.
VLOP srcp 0 SIN(0 0.632 {flo})
VLON srcn 0 SIN(0 -0.632 {flo})
RSP srcp lop 50
RSN srcn lon 50

* MIXER AS LOAD
* Each quad input carries its 0.8 mA top-gain current. MOP and MON see only the mixer's own load.
IOIP oip 0 0.8m
IOIN oin 0 0.8m
IOQP oqp 0 0.8m
IOQN oqn 0 0.8m

Xdut vdd 0 lop lon ibdiv vdd loip loin loqp loqn div2
Xmix vdd 0 oip oin oqp oqn loip loin loqp loqn vdd vdd vdd 0 0 0 0 0 mop mon mixer

* START-UP KICK
* 2 uA for 200 ps into one master output tips the symmetric latch pair off its balanced
* operating point, which the simulator would otherwise leave only on rounding.
IKICK 0 xdut.mp PULSE(0 2u 0 10p 10p 200p 1)

.control
save v(loip) v(loin) v(loqp) v(loqn) v(flo_ghz)
tran 4p 30n
linearize v(loip) v(loin) v(loqp) v(loqn) v(flo_ghz)
let tout = 2e-9 / v(flo_ghz)[0]
let window = time[length(time) - 1]

* SWING PER OUTPUT PERIOD
* The fundamental at half the LO frequency is taken over each output period, so an output that
* is stalled or toggles at the LO rate reads low. Each period also checks that Q lags I.
let id = v(loip) - v(loin)
let qd = v(loqp) - v(loqn)
let step = time[1] - time[0]
let span = floor(tout / step)
let periods = floor(length(time) / span)
let cosine = cos(2 * pi * time / tout)
let sine = sin(2 * pi * time / tout)
let swing_i = vector(periods)
let swing_q = vector(periods)
let lag = vector(periods)
let k = 0
while k < periods
  let first = k * span
  let last = first + span - 1
  let ci = 2 * mean(id[first,last] * cosine[first,last])
  let si = 2 * mean(id[first,last] * sine[first,last])
  let cq = 2 * mean(qd[first,last] * cosine[first,last])
  let sq = 2 * mean(qd[first,last] * sine[first,last])
  let swing_i[k] = sqrt(ci * ci + si * si)
  let swing_q[k] = sqrt(cq * cq + sq * sq)
  let lag[k] = (ci * sq - si * cq) / (swing_i[k] * swing_q[k] + 1e-12)
  let k = k + 1
end

* FINAL SWING AND START TIME
* A divider that never reaches 0.3 V of fundamental reports the whole window.
let final_swing_i = (swing_i[periods - 1] + swing_i[periods - 2] + swing_i[periods - 3]) / 3
let final_swing_q = (swing_q[periods - 1] + swing_q[periods - 2] + swing_q[periods - 3]) / 3
let start_ns = window * 1e9
if final_swing_i > 0.3 & final_swing_q > 0.3
  let k = periods - 1
  let settled = 1
  while k >= 0 & settled = 1
    if swing_i[k] < 0.8 * final_swing_i | swing_q[k] < 0.8 * final_swing_q | lag[k] < 0.7
      let settled = 0
    else
      let k = k - 1
    end
  end
  if k < periods - 1
    let start_ns = (k + 1) * span * step * 1e9
  end
end
print final_swing_i final_swing_q
print start_ns
.endc

.end
