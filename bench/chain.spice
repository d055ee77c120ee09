elmtx chain: 4 MHz single-sideband tone at the top gain setting
.include ../design/elmtx.spice
.include balun.spice
.include codes.spice
.param flo=4.8e9 max_step=10p rel_tol=1e-3
.csparam flo={flo}
.csparam max_step={max_step}
.csparam rel_tol={rel_tol}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* CODES AND CLOCK
XCODES di3 di2 di1 di0 dq3 dq2 dq1 dq0 codes
VCK ckraw 0 PULSE(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
RCK ckraw ck 50

* LO, 0 dBm AVAILABLE FROM EACH 50 OHM SIDE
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

* The DAC flip-flops are bistable at the operating point, which left some slaves metastable and
* others at either code, so the start and the lines in the window followed the solver. Their slaves
* start from the first code (I = 13, Q = 8), which the first clock edge loads again.
.ic v(xdut.xdaci.xf3.sa)=0 v(xdut.xdaci.xf2.sa)=0 v(xdut.xdaci.xf1.sa)={vdd} v(xdut.xdaci.xf0.sa)=0
.ic v(xdut.xdacq.xf3.sa)=0 v(xdut.xdacq.xf2.sa)={vdd} v(xdut.xdacq.xf1.sa)={vdd} v(xdut.xdacq.xf0.sa)={vdd}
IKICK 0 xdut.xdiv.mp PULSE(0 2u 0 10p 10p 200p 1) $ start-up kick, off the divider's balanced point
XDUT vdd 0 iref ck di3 di2 di1 di0 dq3 dq2 dq1 dq0 lop lon mw2 mw1 mw0 rl1 rl0 dt1 dt0 rfp rfn
+ on on rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest cmp elmtx
XBALUN rfp rfn out balun
RLOAD out 0 100

.control
* The trapezoidal rule keeps the tank's amplitude and tuning at this step, where gear detunes
* it. The step and the tolerance were set by a convergence run.
option method=trap klu reltol=$&rel_tol
save v(out) v(vdd) i(vdd) v(xdut.mop) v(xdut.mon) v(xdut.xdrv.inp) v(xdut.xdrv.inn) v(rfp) v(rfn)
save v(xdut.oip) v(xdut.oin) v(xdut.oqp) v(xdut.oqn)
save @n.xdut.xdrv.xm5.nsg13_lv_nmos[vds] @n.xdut.xdrv.xm5.nsg13_lv_nmos[vdss]
save @n.xdut.xdrv.xm1.nsg13_lv_nmos[vds] @n.xdut.xdrv.xm1.nsg13_lv_nmos[vdss]
save @n.xdut.xdrv.xm2.nsg13_lv_nmos[vds] @n.xdut.xdrv.xm2.nsg13_lv_nmos[vdss]
save @n.xdut.xdrv.xm3.nsg13_lv_nmos[vds] @n.xdut.xdrv.xm3.nsg13_lv_nmos[vdss]
save @n.xdut.xdrv.xm4.nsg13_lv_nmos[vds] @n.xdut.xdrv.xm4.nsg13_lv_nmos[vdss]
tran 10p 350n 0 $&max_step

* supply power and the mixer's headroom over the window
meas tran idd avg i(vdd) from=100n to=350n
meas tran mop_min min v(xdut.mop) from=100n to=350n
meas tran mon_min min v(xdut.mon) from=100n to=350n
let pdc_mw = -1000 * idd * v(vdd)[0]
let lowest = mop_min
if mon_min < lowest
  let lowest = mon_min
end
let mixer_drop_max_v = v(vdd)[0] - lowest
let drive = v(xdut.xdrv.inp) - v(xdut.xdrv.inn)
meas tran drive_pp pp drive from=100n to=350n
let driver_input_vpk = drive_pp / 2
print pdc_mw mixer_drop_max_v driver_input_vpk

* quad sources, the lowest over the window
* The drawn core is extracted, so its devices cannot be probed here. bbop gives the output units'
* Vdsat at the highest code on the schematic core.
meas tran source_ip_min min v(xdut.oip) from=100n to=350n
meas tran source_in_min min v(xdut.oin) from=100n to=350n
meas tran source_qp_min min v(xdut.oqp) from=100n to=350n
meas tran source_qn_min min v(xdut.oqn) from=100n to=350n
let quad_source_min_v = source_ip_min
foreach path in_min qp_min qn_min
  if source_$path < quad_source_min_v
    let quad_source_min_v = source_$path
  end
end

* driver stack, least vds - vdsat of each device over the window
let tail = @n.xdut.xdrv.xm5.nsg13_lv_nmos[vds] - @n.xdut.xdrv.xm5.nsg13_lv_nmos[vdss]
let pair_p = @n.xdut.xdrv.xm1.nsg13_lv_nmos[vds] - @n.xdut.xdrv.xm1.nsg13_lv_nmos[vdss]
let pair_n = @n.xdut.xdrv.xm2.nsg13_lv_nmos[vds] - @n.xdut.xdrv.xm2.nsg13_lv_nmos[vdss]
let cascode_p = @n.xdut.xdrv.xm3.nsg13_lv_nmos[vds] - @n.xdut.xdrv.xm3.nsg13_lv_nmos[vdss]
let cascode_n = @n.xdut.xdrv.xm4.nsg13_lv_nmos[vds] - @n.xdut.xdrv.xm4.nsg13_lv_nmos[vdss]
meas tran stack_tail_margin_v min tail from=100n to=350n
meas tran pair_p_min min pair_p from=100n to=350n
meas tran pair_n_min min pair_n from=100n to=350n
meas tran cascode_p_min min cascode_p from=100n to=350n
meas tran cascode_n_min min cascode_n from=100n to=350n
meas tran rfp_min min v(rfp) from=100n to=350n
meas tran rfn_min min v(rfn) from=100n to=350n
let stack_pair_margin_v = pair_p_min
if pair_n_min < stack_pair_margin_v
  let stack_pair_margin_v = pair_n_min
end
let stack_cascode_margin_v = cascode_p_min
if cascode_n_min < stack_cascode_margin_v
  let stack_cascode_margin_v = cascode_n_min
end
let driver_trough_v = rfp_min
if rfn_min < driver_trough_v
  let driver_trough_v = rfn_min
end
print quad_source_min_v driver_trough_v stack_tail_margin_v stack_pair_margin_v stack_cascode_margin_v
rusage all
linearize v(out)
let lo_hz = 0 * v(out) + flo
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(out) lo_hz
.endc
.end
