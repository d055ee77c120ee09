bbac: small-signal response of the baseband mirrors at the top gain setting

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=10u l=2u ng=5
XLDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=10u l=2u ng=5

* DAC STAND-INS
* Mid-scale current (7.5 units of 10 uA plus the 50 uA standing sources) into each diode, behind
* 1 MOhm for the DAC's output resistance. The small signal enters on I+ and Q+.
IIP vdd iip dc 125u ac 1u
IIN vdd iin dc 125u
IQP vdd iqp dc 125u ac 1u
IQN vdd iqn dc 125u
RIP vdd iip 1meg
RIN vdd iin 1meg
RQP vdd iqp 1meg
RQN vdd iqn 1meg
XWIIP iip 0 cparasitic c=15f
XWIIN iin 0 cparasitic c=15f
XWIQP iqp 0 cparasitic c=15f
XWIQN iqn 0 cparasitic c=15f

* TOP GAIN SETTING
VMW mw 0 {vdd}
RMW2 mw mw2 1k
RMW1 mw mw1 1k
RMW0 mw mw0 1k

XCORE vdd 0 iip iin iqp iqn oip oin oqp oqn mw2 mw1 mw0 bbcore

* MIXER LOAD
* The quads sit on the transconductor drains with the LO at rest, at the top load setting.
VSIP qip oip 0
VSIN qin oin 0
VSQP qqp oqp 0
VSQN qqn oqn 0
XWOIP qip 0 cparasitic c=15f
XWOIN qin 0 cparasitic c=15f
XWOQP qqp 0 cparasitic c=15f
XWOQN qqn 0 cparasitic c=15f
VLO lo 0 {vdd}
RLOIP lo loip 50
RLOIN lo loin 50
RLOQP lo loqp 50
RLOQN lo loqn 50
VRL rl 0 0
RRL1 rl rl1 1k
RRL0 rl rl0 1k
XMIX vdd 0 qip qin qqp qqn loip loin loqp loqn rl1 rl0 vdd 0 0 0 0 0 mop mon mixer

.control
save i(vsip) i(vsqp)
ac dec 50 10k 100meg

* CURRENT GAIN OF EACH PATH
let gain_i = i(vsip) / 1u
let gain_q = i(vsqp) / 1u
let mag_i = abs(gain_i)
let mag_q = abs(gain_q)
let ph_i = 180 / pi * cph(gain_i)
let ph_q = 180 / pi * cph(gain_q)
meas ac dc_gain_i find mag_i at=10k
meas ac dc_gain_q find mag_q at=10k
meas ac mag4_i find mag_i at=4meg
meas ac mag4_q find mag_q at=4meg
meas ac mag28_i find mag_i at=28meg
meas ac phase4_i find ph_i at=4meg
meas ac phase4_q find ph_q at=4meg
let half_i = dc_gain_i / sqrt(2)
meas ac corner_i when mag_i=half_i fall=1

let loss_4mhz_db = 20 * log10(dc_gain_i / mag4_i)
let image_28mhz_db = 20 * log10(mag4_i / mag28_i)
let phase_4mhz_deg = phase4_i
let corner_mhz = corner_i / 1e6
let iq_gain_4mhz_pct = 100 * (mag4_q / mag4_i - 1)
let iq_phase_4mhz_deg = phase4_q - phase4_i
print dc_gain_i loss_4mhz_db phase_4mhz_deg corner_mhz image_28mhz_db
print iq_gain_4mhz_pct iq_phase_4mhz_deg
.endc

.end
