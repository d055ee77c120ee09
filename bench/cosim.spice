cosim: whole start-up trim with elmtx_ctl in Icarus, then the wake of the carrier
.include ../design/elmtx.spice
.include balun.spice
.param flo=4.8e9 period=31.25n first_edge=15.625n en_rise=200n
* LOEN rises at the 239th CK edge after EN, the 244th edge of the run, and DONE 500 ns later
.param release={first_edge + 244 * period}
.param lo_lead=100n after_release=600n trim_step=2n rel_tol=1e-3 pace_ratio=4
.param lo_start={release - lo_lead}
.csparam stop_time={release + after_release}
.csparam trim_step={trim_step}
.csparam rel_tol={rel_tol}
.csparam lo_start={lo_start}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* CLOCK
VCK ckraw 0 PULSE(0 {vdd} {first_edge} 100p 100p 15.525n {period})
RCK ckraw ck 50

* RESET, GAIN LOAD AND ENABLE
* LOAD is high across the fourth CK edge, which loads the top setting (10) after reset.
VRESET resetraw 0 PWL(0 0 50n 0 50.1n {vdd})
RRESET resetraw reset_n 1k
VSTROBE strobe 0 PWL(0 0 90n 0 90.1n {vdd} 125n {vdd} 125.1n 0)
RSTROBE strobe load 1k
VEN enraw 0 PWL(0 0 {en_rise} 0 {en_rise + 100p} {vdd})
REN enraw en 1k

* LO, STARTED SHORTLY BEFORE THE DIVIDER IS RELEASED
VLOP lopraw 0 SIN(0 0.632 {flo} {release - lo_lead} 0 0)
VLON lonraw 0 SIN(0 0.632 {flo} {release - lo_lead} 0 180)
RLOP lopraw lop 50
RLON lonraw lon 50

* RF STEP PACER
* ngspice holds one maximum step for a whole transient, and the trim would cost hours at the
* chain's 10 ps. The step during the trim is limited by trim_step, and from the LO's start by the
* truncation error of this sine on a large capacitor, which keeps every step under 9 ps at four
* times the LO frequency (mean 7 ps). The capacitor hangs on an ideal source and loads nothing.
VPACE pace 0 SIN(0 1 {pace_ratio * flo} {release - lo_lead} 0 0)
CPACE pace 0 1u

* LOGIC
* elmtx_ctl runs in Icarus. Its pins change 0.5 ns after the CK edge, as from the flip-flops, and
* drive the IP through bridges with 100 ps edges and 1 kOhm. The modem codes are I = 14 and Q = 8.
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p
.model control d_cosim delay=0.5n simulation="ivlng" sim_args=["$ROOT/build/cosim/cosim_top.vvp"]
AIN [ck reset_n en load vdd 0 vdd 0 vdd vdd vdd 0 vdd 0 0 0 cmp]
+ [ck_bit reset_bit en_bit load_bit gain3_bit gain2_bit gain1_bit gain0_bit
+ modem_di3_bit modem_di2_bit modem_di1_bit modem_di0_bit modem_dq3_bit modem_dq2_bit modem_dq1_bit modem_dq0_bit
+ cmp_bit] to_logic
ACTL [ck_bit reset_bit en_bit load_bit gain3_bit gain2_bit gain1_bit gain0_bit
+ modem_di3_bit modem_di2_bit modem_di1_bit modem_di0_bit modem_dq3_bit modem_dq2_bit modem_dq1_bit modem_dq0_bit
+ cmp_bit]
+ [di3_bit di2_bit di1_bit di0_bit dq3_bit dq2_bit dq1_bit dq0_bit mw2_bit mw1_bit mw0_bit rl1_bit rl0_bit
+ dt1_bit dt0_bit loen_bit trim_bit hip_bit hin_bit hqp_bit hqn_bit az_bit latch_bit done_bit
+ ti5_bit ti4_bit ti3_bit ti2_bit ti1_bit ti0_bit tq5_bit tq4_bit tq3_bit tq2_bit tq1_bit tq0_bit] control

.subckt logic_pin bit pin
ABRIDGE [bit] [drive] to_pin
RPIN drive pin 1k
.ends logic_pin

XPDI3 di3_bit di3 logic_pin
XPDI2 di2_bit di2 logic_pin
XPDI1 di1_bit di1 logic_pin
XPDI0 di0_bit di0 logic_pin
XPDQ3 dq3_bit dq3 logic_pin
XPDQ2 dq2_bit dq2 logic_pin
XPDQ1 dq1_bit dq1 logic_pin
XPDQ0 dq0_bit dq0 logic_pin
XPMW2 mw2_bit mw2 logic_pin
XPMW1 mw1_bit mw1 logic_pin
XPMW0 mw0_bit mw0 logic_pin
XPRL1 rl1_bit rl1 logic_pin
XPRL0 rl0_bit rl0 logic_pin
XPDT1 dt1_bit dt1 logic_pin
XPDT0 dt0_bit dt0 logic_pin
XPLOEN loen_bit loen logic_pin
XPTRIM trim_bit trim logic_pin
XPHIP hip_bit hip logic_pin
XPHIN hin_bit hin logic_pin
XPHQP hqp_bit hqp logic_pin
XPHQN hqn_bit hqn logic_pin
XPAZ az_bit az logic_pin
XPLATCH latch_bit latch logic_pin
XPTI5 ti5_bit ti5 logic_pin
XPTI4 ti4_bit ti4 logic_pin
XPTI3 ti3_bit ti3 logic_pin
XPTI2 ti2_bit ti2 logic_pin
XPTI1 ti1_bit ti1 logic_pin
XPTI0 ti0_bit ti0 logic_pin
XPTQ5 tq5_bit tq5 logic_pin
XPTQ4 tq4_bit tq4 logic_pin
XPTQ3 tq3_bit tq3 logic_pin
XPTQ2 tq2_bit tq2 logic_pin
XPTQ1 tq1_bit tq1 logic_pin
XPTQ0 tq0_bit tq0 logic_pin
XPDONE done_bit done logic_pin
CDONE done 0 0.1p

* DAC AND DIVIDER START
* The DAC flip-flops are bistable at the operating point, so their slaves start from the modem
* codes (I = 14, Q = 8), which EN low holds on DI and DQ. The divider is kicked off its balanced
* point 5 ns after LOEN rises, once its tail is on.
.ic v(xdut.xdaci.xf3.sa)=0 v(xdut.xdaci.xf2.sa)=0 v(xdut.xdaci.xf1.sa)=0 v(xdut.xdaci.xf0.sa)={vdd}
.ic v(xdut.xdacq.xf3.sa)=0 v(xdut.xdacq.xf2.sa)={vdd} v(xdut.xdacq.xf1.sa)={vdd} v(xdut.xdacq.xf0.sa)={vdd}
IKICK 0 xdut.xdiv.mp PULSE(0 2u {release + 5n} 10p 10p 200p 1)

XDUT vdd 0 iref ck di3 di2 di1 di0 dq3 dq2 dq1 dq0 lop lon mw2 mw1 mw0 rl1 rl0 dt1 dt0 rfp rfn
+ en loen trim hip hin hqp hqn az latch ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 cmp elmtx
XBALUN rfp rfn out balun
RLOAD out 0 100

.control
* XSPICE lowers trtol to 1 once a code model is loaded. xtrtol keeps the default of 7, which the
* chain's settings were converged with.
option method=trap klu reltol=$&rel_tol xtrtol=7
save v(out) v(en) v(loen) v(done)
save v(ti5) v(ti4) v(ti3) v(ti2) v(ti1) v(ti0) v(tq5) v(tq4) v(tq3) v(tq2) v(tq1) v(tq0)
tran 2.5n $&stop_time 0 $&trim_step

* EVENTS
meas tran en_at when v(en)=0.6 rise=1
meas tran loen_at when v(loen)=0.6 rise=1
meas tran done_at when v(done)=0.6 rise=1
let done_us = 1e6 * (done_at - en_at)
let lo_lead_ns = 1e9 * (loen_at - lo_start)

* STORED CODES AT DONE
foreach pin ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0
  meas tran level_$pin find v($pin) at=$&done_at
end
let sign_i = level_ti5 gt 0.6
let sign_q = level_tq5 gt 0.6
let magnitude_i = 16 * (level_ti4 gt 0.6) + 8 * (level_ti3 gt 0.6) + 4 * (level_ti2 gt 0.6) + 2 * (level_ti1 gt 0.6) + (level_ti0 gt 0.6)
let magnitude_q = 16 * (level_tq4 gt 0.6) + 8 * (level_tq3 gt 0.6) + 4 * (level_tq2 gt 0.6) + 2 * (level_tq1 gt 0.6) + (level_tq0 gt 0.6)
let code_i = magnitude_i * (1 - 2 * sign_i)
let code_q = magnitude_q * (1 - 2 * sign_q)
print sign_i magnitude_i sign_q magnitude_q
print code_i code_q done_us lo_lead_ns
set en_time = "$&en_at"
set release_time = "$&loen_at"
rusage all

* ENVELOPE
* The output energy, resampled on the 2.5 ns print grid, gives the mean square of v(out) over each
* window of six carrier periods. The final level is the mean of the last 20 windows (50 ns).
let energy = integ(v(out) * v(out))
linearize energy
let windows = length(energy) - 1
let power = (energy[1, windows] - energy[0, windows - 1]) / 2.5e-9
let final_power = mean(power[windows - 20, windows - 1])
let pout_final_dbm = 10 * log10(final_power / 100 / 1e-3)

* WAKE
* The wake ends with the last window outside 0.5 dB of the final level.
let upper = final_power * 10^(0.05)
let lower = final_power * 10^(-0.05)
let last_out = -1
let k = 0
while k < windows
  if power[k] > upper | power[k] < lower
    let last_out = k
  end
  let k = k + 1
end
let wake_us = 1e6 * (time[last_out + 1] - $en_time)
let tail_db = 10 * log10(vecmax(power[windows - 20, windows - 1]) / vecmin(power[windows - 20, windows - 1]))
let settled_ns = 1e9 * (time[windows] - time[last_out + 1])
print pout_final_dbm tail_db settled_ns
print wake_us

* LEVEL AFTER THE RELEASE
* Mean output power over the 50 ns before each mark, for the convergence runs, which stop earlier.
foreach mark 100 200 300
  let last = floor(($release_time + $mark * 1e-9) / 2.5e-9) - 1
  let pout_{$mark}ns_dbm = 10 * log10(mean(power[last - 19, last]) / 100 / 1e-3)
end
print pout_100ns_dbm pout_200ns_dbm pout_300ns_dbm
.endc
.end
