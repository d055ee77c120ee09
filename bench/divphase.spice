divphase: LO divider I/Q phase error

.param flo=4.8e9

* SUPPLY AND BIAS
* The divider's current comes from the bias block, which sets it against a replica of the
* divider's rppd loads. The driver's copy goes into a diode in place of the driver.
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
XLDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=10u l=2u ng=5

* LO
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
save v(loip) v(loin) v(loqp) v(loqn)
tran 2p 8.6n
let id = v(loip) - v(loin)
let qd = v(loqp) - v(loqn)

* ZERO CROSSINGS
* Eight output periods after 5 ns of settling. Rising and falling crossings are averaged, so a
* static offset that moves them in opposite directions drops out. Each crossing is cleared before
* its measure because a failed measure keeps its old value.
let periods = 8
let k = 1
let missing = 0
let sum_ir = 0
let sum_qr = 0
let sum_if = 0
let sum_qf = 0
while k <= periods
  let rise_i = 0
  let rise_q = 0
  let fall_i = 0
  let fall_q = 0
  meas tran rise_i when id=0 rise=$&k td=5n > /dev/null
  meas tran rise_q when qd=0 rise=$&k td=5n > /dev/null
  meas tran fall_i when id=0 fall=$&k td=5n > /dev/null
  meas tran fall_q when qd=0 fall=$&k td=5n > /dev/null
  if rise_i = 0 | rise_q = 0 | fall_i = 0 | fall_q = 0
    let missing = 1
  end
  if k = 1
    let first_ir = rise_i
  end
  let sum_ir = sum_ir + rise_i
  let sum_qr = sum_qr + rise_q
  let sum_if = sum_if + fall_i
  let sum_qf = sum_qf + fall_q
  let k = k + 1
end
let tout = (rise_i - first_ir) / (periods - 1)
meas tran peak_i max id from=5n > /dev/null
meas tran peak_q max qd from=5n > /dev/null

* PHASE OF I AGAINST Q
* Q lags I, so each delay is folded into one output period before it becomes a phase.
let delay_r = (sum_qr - sum_ir) / periods
let delay_f = (sum_qf - sum_if) / periods
let delay_r = delay_r - tout * floor(delay_r / tout)
let delay_f = delay_f - tout * floor(delay_f / tout)
let phase_error_deg = 180 * (delay_r + delay_f) / tout - 90

* A divider without eight full periods of crossings or 0.2 V of swing prints no figure, so the
* row fails.
if missing = 0 & peak_i > 0.2 & peak_q > 0.2
  print phase_error_deg
else
  echo divider output has too little swing or too few zero crossings
end
.endc

.end
