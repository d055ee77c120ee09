model mixer: divider, mixer and driver with DC baseband steps, lines at the driver input and the load
.include $ROOT/bench/balun.spice

.param flo=4.8e9
.param bbi=0
.param bbq=0
.param aid=$AID

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
VFLO flo_ghz 0 {flo/1e9}

* LO
VLOP srcp 0 SIN(0 0.632 {flo})
VLON srcn 0 SIN(0 -0.632 {flo})
RSP srcp lop 50
RSN srcn lon 50

* BASEBAND CURRENTS
* The DAC outputs at the centre code, 125 uA each, with a differential step of bbi in I or bbq in Q.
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
VDT dt 0 {vdd}
RDT1 dt dt1 1k
RDT0 dt dt0 1k

* DEVICES UNDER TEST
XCORE vdd 0 iip iin iqp iqn oip oin oqp oqn mw2 mw1 mw0 bbcore
VSIP qip oip 0
VSIN qin oin 0
VSQP qqp oqp 0
VSQN qqn oqn 0
Xdiv vdd 0 lop lon ibdiv vdd loip loin loqp loqn div2
Xmix vdd 0 qip qin qqp qqn loip loin loqp loqn rl1 rl0 vdd 0 0 0 0 0 mop mon mixer
XWMOP mop 0 cparasitic c=10f
XWMON mon 0 cparasitic c=10f
Xdrv vdd 0 mop mon ibdrv dt1 dt0 vdd rfp rfn driver
Xbalun rfp rfn out balun
RLOAD out 0 100

* START-UP KICK
IKICK 0 xdiv.mp PULSE(0 2u 0 10p 10p 200p 1)

* START-UP AID
* The LO start pumps charge out of ibdiv (3.7 pF on the divider's diode) and moves the average of
* the quad gates away from VLOB (20 kOhm feeds with the 0.6 pF couplings). Both settle with about
* 14 ns. From 0.6 to 2 ns, while the divider runs, ibdiv and VLOB are held at their operating
* points, which are also their settled values, and the common mode of the four gates is pulled onto
* VLOB. The common mode carries no LO fundamental, so the pull leaves the LO swing alone. The long
* cases run without it, as the chaincw deck does, so that both carry the same drift.
.func aidwindow() {aid * max(0, min(min(1, (time - 0.6n) / 100p), (2.0n - time) / 400p))}
.func gatecm() {(v(xmix.gip) + v(xmix.gin) + v(xmix.gqp) + v(xmix.gqn)) / 4}
CHBD holdbd 0 10n
BHBD ibdiv holdbd I = v(ibdiv, holdbd) * (1n + 0.1 * aidwindow())
CHLB holdlb 0 10n
BHLB xmix.vlob holdlb I = v(xmix.vlob, holdlb) * (1n + 0.1 * aidwindow())
BGIP xmix.gip 0 I = 5m * aidwindow() * (gatecm() - v(holdlb))
BGIN xmix.gin 0 I = 5m * aidwindow() * (gatecm() - v(holdlb))
BGQP xmix.gqp 0 I = 5m * aidwindow() * (gatecm() - v(holdlb))
BGQN xmix.gqn 0 I = 5m * aidwindow() * (gatecm() - v(holdlb))

.control
save v(mop) v(mon) v(out) v(loip) v(loin) i(vsip) i(vsin) i(vsqp) i(vsqn) v(flo_ghz)

* CASES
* Each case is a differential DC step at the DAC side, in I or in Q, with the window over the
* last output periods of the run.
$STEPS
let tstop = $TSTOP
foreach index $INDICES
  let bbi_now = bbi_$index
  let bbq_now = bbq_$index
  alterparam bbi = $&bbi_now
  alterparam bbq = $&bbq_now
  reset
  tran $TSTEP $&tstop
  let tout = 2e-9 / v(flo_ghz)[0]
  let t1 = tstop
  let t0 = t1 - $PERIODS * tout
  let phase = 2 * pi * time / tout
  let drive = v(mop) - v(mon)
  let drive_cos = drive * cos(phase)
  let drive_sin = drive * sin(phase)
  let out_cos = v(out) * cos(phase)
  let out_sin = v(out) * sin(phase)
  let lo = v(loip) - v(loin)
  let lo_cos = lo * cos(phase)
  let lo_sin = lo * sin(phase)
  let di = i(vsip) - i(vsin)
  let dq = i(vsqp) - i(vsqn)
  meas tran in_re integ drive_cos from=$&t0 to=$&t1
  meas tran in_im integ drive_sin from=$&t0 to=$&t1
  meas tran out_re integ out_cos from=$&t0 to=$&t1
  meas tran out_im integ out_sin from=$&t0 to=$&t1
  meas tran idc avg di from=$&t0 to=$&t1
  meas tran qdc avg dq from=$&t0 to=$&t1
  meas tran lo_pp pp lo from=$&t0 to=$&t1
  meas tran lo_re integ lo_cos from=$&t0 to=$&t1
  meas tran lo_im integ lo_sin from=$&t0 to=$&t1
  let in_re_$index = 2 * in_re / (t1 - t0)
  let in_im_$index = -2 * in_im / (t1 - t0)
  let out_re_$index = 2 * out_re / (t1 - t0)
  let out_im_$index = -2 * out_im / (t1 - t0)
  let idc_$index = idc
  let qdc_$index = qdc
  let lo_pp_$index = lo_pp
  let lo_re_$index = lo_re
  let lo_im_$index = -lo_im
  print in_re_$index in_im_$index out_re_$index out_im_$index idc_$index qdc_$index lo_pp_$index
  print lo_re_$index lo_im_$index
end
.endc
.end
