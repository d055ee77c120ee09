model settling: divider, mixer and driver started from the operating point, bias nodes averaged over LO output periods
.include $ROOT/bench/balun.spice

.param flo=4.8e9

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
* The DAC outputs at the centre code, 125 uA each
IIIP vdd iip 125u
IIIN vdd iin 125u
IIQP vdd iqp 125u
IIQN vdd iqn 125u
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

.control
save v(ibdiv) v(xmix.vlob) v(xmix.gip) v(xmix.gin) v(xmix.gqp) v(xmix.gqn) v(loip) v(loin) v(qip) v(qin) v(flo_ghz)
$ENDS
tran $TSTEP $TSTOP
let tout = 2e-9 / v(flo_ghz)[0]
let gate_cm = (v(xmix.gip) + v(xmix.gin) + v(xmix.gqp) + v(xmix.gqn)) / 4
let lo_cm = (v(loip) + v(loin)) / 2
let source_cm = (v(qip) + v(qin)) / 2
foreach index $INDICES
  let t1 = end_$index
  let t0 = t1 - tout
  meas tran bias_avg avg v(ibdiv) from=$&t0 to=$&t1
  meas tran vlob avg v(xmix.vlob) from=$&t0 to=$&t1
  meas tran gcm avg gate_cm from=$&t0 to=$&t1
  meas tran locm avg lo_cm from=$&t0 to=$&t1
  meas tran scm avg source_cm from=$&t0 to=$&t1
  let ibdiv_$index = bias_avg
  let vlob_$index = vlob
  let gate_cm_$index = gcm
  let lo_cm_$index = locm
  let source_cm_$index = scm
  print ibdiv_$index vlob_$index gate_cm_$index lo_cm_$index source_cm_$index
end
.endc
.end
