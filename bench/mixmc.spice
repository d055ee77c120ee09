mixmc: mixer LO feedthrough and I/Q gain and phase error at the mixer output
.include bench/balun.spice

.param flo=4.8e9
.param bbi=0
.param bbq=0

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBD vdd ibdiv 53u
RBD vdd ibdiv 1meg
IBR vdd ibdrv 53u
RBR vdd ibdrv 1meg

* LO frequency in GHz, read by the control block
VFLO flo_ghz 0 {flo/1e9}

* LO
VLOP srcp 0 SIN(0 0.632 {flo})
VLON srcn 0 SIN(0 -0.632 {flo})
RSP srcp lop 50
RSN srcn lon 50

* BASEBAND CURRENTS
* The DAC outputs at the centre code, 125 uA each, with a differential DC step of bbi in I or bbq
* in Q. 70 uA is half the code table's tone peak: a code moves 20 uA of differential current, and the
* peak is 6.96 codes.
IIIP vdd iip {125u + bbi/2}
IIIN vdd iin {125u - bbi/2}
IIQP vdd iqp {125u + bbq/2}
IIQN vdd iqn {125u - bbq/2}
RIIP vdd iip 1meg
RIIN vdd iin 1meg
RIQP vdd iqp 1meg
RIQN vdd iqn 1meg
XWIIP iip 0 cparasitic c=15f
XWIIN iin 0 cparasitic c=15f
XWIQP iqp 0 cparasitic c=15f
XWIQN iqn 0 cparasitic c=15f

* TOP GAIN SETTING
VMW mw 0 {vdd}
RMW2 mw mw2 1k
RMW1 mw mw1 1k
RMW0 mw mw0 1k
VRL rl 0 0
RRL1 rl rl1 1k
RRL0 rl rl0 1k

* DEVICES UNDER TEST
* The sense sources read the DC current into each quad.
XCORE vdd 0 iip iin iqp iqn oip oin oqp oqn mw2 mw1 mw0 bbcore
VSIP qip oip 0
VSIN qin oin 0
VSQP qqp oqp 0
VSQN qqn oqn 0
Xdiv vdd 0 lop lon ibdiv vdd loip loin loqp loqn div2
Xmix vdd 0 qip qin qqp qqn loip loin loqp loqn rl1 rl0 vdd 0 0 0 0 0 mop mon mixer

* START-UP KICK
* 2 uA for 200 ps into one master output tips the symmetric latch pair off its balanced
* operating point, which the simulator would otherwise leave only on rounding.
IKICK 0 xdiv.mp PULSE(0 2u 0 10p 10p 200p 1)

* DRIVER AS LOAD
VDT dt 0 {vdd}
RDT1 dt dt1 1k
RDT0 dt dt0 1k
Xdrv vdd 0 mop mon ibdrv dt1 dt0 vdd rfp rfn driver
Xbalun rfp rfn out balun
RLOAD out 0 100

.control
save v(mop) v(mon) v(loip) v(loin) i(vsip) i(vsin) i(vsqp) i(vsqn) v(flo_ghz)

* THREE RUNS
* No baseband step, then 70 uA in I alone, then in Q alone. Each window is eight output periods
* after 4 ns of settling.
set failed = 0
foreach case 0 1 2
  if $case = 0
    alterparam bbi = 0
    alterparam bbq = 0
  end
  if $case = 1
    alterparam bbi = 70e-6
    alterparam bbq = 0
  end
  if $case = 2
    alterparam bbi = 0
    alterparam bbq = 70e-6
  end
  reset
  tran 2p 7.5n
  let tout = 2e-9 / v(flo_ghz)[0]
  let t0 = 4e-9
  let t1 = t0 + 8 * tout
  let out = v(mop) - v(mon)
  let phase = 2 * pi * time / tout
  let out_cos = out * cos(phase)
  let out_sin = out * sin(phase)
  let lo = v(loip) - v(loin)
  let di = i(vsip) - i(vsin)
  let dq = i(vsqp) - i(vsqn)
  let lo_pp = 0
  meas tran re integ out_cos from=$&t0 to=$&t1
  meas tran im integ out_sin from=$&t0 to=$&t1
  meas tran idc avg di from=$&t0 to=$&t1
  meas tran qdc avg dq from=$&t0 to=$&t1
  meas tran lo_pp pp lo from=$&t0 to=$&t1
  if lo_pp < 0.4
    set failed = 1
  end
  let re = 2 * re / (t1 - t0)
  let im = -2 * im / (t1 - t0)
  set re_$case = "$&re"
  set im_$case = "$&im"
  set idc_$case = "$&idc"
  set qdc_$case = "$&qdc"
end

* LINES AGAINST THE BASEBAND STEPS
* Each step's line is its run's 2fout phasor less that of the run without a step. Dividing by the
* step in DC current measured into each quad gives the conversion of the mixer and divider alone.
let r0 = $re_0
let i0 = $im_0
let ri = $re_1 - r0
let ii = $im_1 - i0
let rq = $re_2 - r0
let iq = $im_2 - i0
let step_i = $idc_1 - $idc_0
let step_q = $qdc_2 - $qdc_0
let line_i = sqrt(ri * ri + ii * ii)
let line_q = sqrt(rq * rq + iq * iq)
let iq_gain_error_pct = 100 * (line_q / line_i - 1)
let mixer_gain_error_pct = 100 * ((line_q / step_q) / (line_i / step_i) - 1)

* PHASE OF Q AGAINST I
* x + jy is the Q line over the I line, near +j or -j. The departure from quadrature is taken with
* atan(x/y), which stays well defined there, and is positive when I and Q are more than 90 degrees apart.
let x = rq * ri + iq * ii
let y = iq * ri - rq * ii
let iq_phase_error_deg = -180 / pi * atan(x / y) * y / abs(y)

* LO FEEDTHROUGH
* The core's own offset into each quad adds a line through the conversion just found. It is taken
* out, so that what is left comes from the quads and the divider. That rest is also written as the
* DC offset in each path that would give the same line, so it adds directly to the baseband offset.
let gain_ri = ri / step_i
let gain_ii = ii / step_i
let gain_rq = rq / step_q
let gain_iq = iq / step_q
let feed_r = r0 - gain_ri * $idc_0 - gain_rq * $qdc_0
let feed_i = i0 - gain_ii * $idc_0 - gain_iq * $qdc_0
let det = gain_ri * gain_iq - gain_ii * gain_rq
let lo_offset_i_ua = 1e6 * (feed_r * gain_iq - feed_i * gain_rq) / det
let lo_offset_q_ua = 1e6 * (gain_ri * feed_i - gain_ii * feed_r) / det
let wanted = (line_i + line_q) / 2
let conversion = (line_i / step_i + line_q / step_q) / 2
let feedthrough = sqrt(feed_r * feed_r + feed_i * feed_i)
let lo_feedthrough_ua = 1e6 * feedthrough / conversion
let lo_feedthrough_dbc = 20 * log10(wanted / feedthrough)
let lo_line_dbc = 20 * log10(wanted / sqrt(r0 * r0 + i0 * i0))
let wanted_mv = 1000 * wanted
let step_i_ma = 1000 * step_i
let step_q_ma = 1000 * step_q

* A divider without 0.4 V peak to peak in any run prints no figure.
if $failed = 0
  print wanted_mv step_i_ma step_q_ma
  print iq_gain_error_pct mixer_gain_error_pct iq_phase_error_deg
  print lo_feedthrough_ua lo_feedthrough_dbc lo_line_dbc
  print lo_offset_i_ua lo_offset_q_ua
else
  echo divider output has too little swing
end
.endc

.end
