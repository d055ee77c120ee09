elmtx arraycw: output array and quad common source under a CW carrier
.include ../design/bias.spice
.include ../design/dac4.spice
.include ../design/bbcore.spice
.include ../design/mirror.spice
.include ../design/div2.spice
.include ../design/mixer.spice
.include ../design/driver.spice
.include balun.spice
.param flo=4.8e9
.param cextra=1e-15
.param loamp=0.632
.param legs=0
.csparam flo={flo}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* CONSTANT CODE, I = 14 AND Q = 8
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

* LO, 0 DBM AVAILABLE FROM EACH 50 OHM SIDE UNLESS LOAMP IS SET
VLOP lopraw 0 SIN(0 {loamp} {flo} 0 0 0)
VLON lonraw 0 SIN(0 {loamp} {flo} 0 0 180)
RLOP lopraw lop 50
RLON lonraw lon 50

* GAIN PINS
RMW2UP high mw2 1k
RMW2DN mw2 low 1k
RMW1 high mw1 1k
RMW0 high mw0 1k
* legs=1 switches in every load leg (RL = 3)
VLEGS legsraw 0 {legs*vdd}
RRL1 legsraw rl1 1k
RRL0 legsraw rl0 1k
RDT1 high dt1 1k
RDT0 high dt0 1k

* CHAIN, OPENED AT THE I PLUS ARRAY
* The top level is written out here so that a zero-volt source can read the I plus array's drain
* current and an extra capacitor can sit on each quad common source.
.ic v(xdaci.xf3.sa)=0 v(xdaci.xf2.sa)=0 v(xdaci.xf1.sa)=0 v(xdaci.xf0.sa)={vdd} v(xdacq.xf3.sa)=0 v(xdacq.xf2.sa)={vdd} v(xdacq.xf1.sa)={vdd} v(xdacq.xf0.sa)={vdd}
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
XDACI vdd 0 ck di3 di2 di1 di0 vbp iip iin dac4
XDACQ vdd 0 ck dq3 dq2 dq1 dq0 vbp iqp iqn dac4
XCORE vdd 0 iip iin iqp iqn arrayip oin oqp oqn mw2 mw1 mw0 bbcore
VARRAY oip arrayip 0
XDIV vdd 0 lop lon ibdiv vdd loip loin loqp loqn div2
XMIX vdd 0 oip oin oqp oqn loip loin loqp loqn rl1 rl0 vdd 0 0 0 0 0 mop mon mixer
XDRV vdd 0 mop mon ibdrv dt1 dt0 vdd rfp rfn driver
XBALUN rfp rfn out balun
RLOAD out 0 100
IKICK 0 xdiv.mp PULSE(0 2u 0 10p 10p 200p 1) $ start-up kick, off the divider's balanced point
XWIIP iip 0 cparasitic c=15f
XWIIN iin 0 cparasitic c=15f
XWIQP iqp 0 cparasitic c=15f
XWIQN iqn 0 cparasitic c=15f
XWOIP oip 0 cparasitic c=15f
XWOIN oin 0 cparasitic c=15f
XWOQP oqp 0 cparasitic c=15f
XWOQN oqn 0 cparasitic c=15f
XWLIP loip 0 cparasitic c=20f
XWLIN loin 0 cparasitic c=20f
XWLQP loqp 0 cparasitic c=20f
XWLQN loqn 0 cparasitic c=20f
XWMOP mop 0 cparasitic c=10f
XWMON mon 0 cparasitic c=10f

* EXTRA COMMON-SOURCE CAPACITANCE
* 1 fF by default. cextra adds capacitance of the array's own kind on each quad source.
XCXIP oip 0 cparasitic c={cextra}
XCXIN oin 0 cparasitic c={cextra}
XCXQP oqp 0 cparasitic c={cextra}
XCXQN oqn 0 cparasitic c={cextra}

.control
save v(out) v(oip) i(varray) v(mop) v(mon) v(rfp) v(xmix.vlob) @n.xcore.xip.xmo0.nsg13_lv_nmos[vdss]
save @n.xdrv.xm1.nsg13_lv_nmos[vds] @n.xdrv.xm1.nsg13_lv_nmos[vdss] @n.xdrv.xm3.nsg13_lv_nmos[vds] @n.xdrv.xm3.nsg13_lv_nmos[vdss] @n.xdrv.xm5.nsg13_lv_nmos[vds] @n.xdrv.xm5.nsg13_lv_nmos[vdss]
foreach units 8 4
  if $units = 8
    alter rmw2up 1k
    alter rmw2dn 1e12
  else
    alter rmw2up 1e12
    alter rmw2dn 1k
  end
  tran 4p 18.3333n 10n 4p
  linearize v(out) v(oip) i(varray) v(mop) v(mon) v(rfp) v(xmix.vlob) @n.xcore.xip.xmo0.nsg13_lv_nmos[vdss] @n.xdrv.xm1.nsg13_lv_nmos[vds] @n.xdrv.xm1.nsg13_lv_nmos[vdss] @n.xdrv.xm3.nsg13_lv_nmos[vds] @n.xdrv.xm3.nsg13_lv_nmos[vdss] @n.xdrv.xm5.nsg13_lv_nmos[vds] @n.xdrv.xm5.nsg13_lv_nmos[vdss]
  let carrier = 2 * pi * flo / 2 * time
  let double = 2 * pi * 2 * flo * time
  let out_line = 2 * sqrt(mean(v(out) * cos(carrier))^2 + mean(v(out) * sin(carrier))^2)
  let drive = v(mop) - v(mon)
  let drive_line = 2 * sqrt(mean(drive * cos(carrier))^2 + mean(drive * sin(carrier))^2)
  let out_dbv_u$units = 20 * log10(out_line)
  let drive_vpk_u$units = drive_line
  let array_ma_u$units = 1000 * mean(i(varray))
  let cs_min_u$units = vecmin(v(oip))
  let cs_max_u$units = vecmax(v(oip))
  let cs_mean_u$units = mean(v(oip))
  let gate_bias_v_u$units = mean(v(xmix.vlob))
  let vdsat_u$units = mean(@n.xcore.xip.xmo0.nsg13_lv_nmos[vdss])
  let margin_trough_u$units = cs_min_u$units - vecmax(@n.xcore.xip.xmo0.nsg13_lv_nmos[vdss])
  * array admittance at 2fLO, current into the array over the common-source voltage
  let vre = 2 * mean(v(oip) * cos(double))
  let vim = -2 * mean(v(oip) * sin(double))
  let ire = 2 * mean(i(varray) * cos(double))
  let iim = -2 * mean(i(varray) * sin(double))
  let vmag2 = vre^2 + vim^2
  let g_ms_u$units = 1000 * (ire * vre + iim * vim) / vmag2
  let c_ff_u$units = 1e15 * (iim * vre - ire * vim) / vmag2 / (2 * pi * 2 * flo)
  let cs_2f_mv_u$units = 1000 * sqrt(vmag2)
  let i_2f_ua_u$units = 1e6 * sqrt(ire^2 + iim^2)
  print gate_bias_v_u$units out_dbv_u$units drive_vpk_u$units array_ma_u$units cs_min_u$units cs_max_u$units cs_mean_u$units vdsat_u$units margin_trough_u$units
  * driver stack, least vds - vdsat over the window
  let trough_u$units = vecmin(v(rfp))
  let tail_margin_u$units = vecmin(@n.xdrv.xm5.nsg13_lv_nmos[vds] - @n.xdrv.xm5.nsg13_lv_nmos[vdss])
  let pair_margin_u$units = vecmin(@n.xdrv.xm1.nsg13_lv_nmos[vds] - @n.xdrv.xm1.nsg13_lv_nmos[vdss])
  let cascode_margin_u$units = vecmin(@n.xdrv.xm3.nsg13_lv_nmos[vds] - @n.xdrv.xm3.nsg13_lv_nmos[vdss])
  print trough_u$units tail_margin_u$units pair_margin_u$units cascode_margin_u$units
  print g_ms_u$units c_ff_u$units cs_2f_mv_u$units i_2f_ua_u$units
  let keep = out_dbv_u$units
  set out$units = "$&keep"
  let keep = array_ma_u$units
  set array$units = "$&keep"
  let keep = drive_vpk_u$units
  set drive$units = "$&keep"
  destroy all
end
let doubling_db = $out8 - $out4
let current_ratio = $array8 / $array4
let drive_doubling_db = 20 * log10($drive8 / $drive4)
print doubling_db current_ratio drive_doubling_db
rusage all
.endc
.end
