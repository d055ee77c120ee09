model tone: both baseband paths clocked through a stretch of the code table at 32 MS/s, top gain setting, quads at rest

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=10u l=2u ng=5
XLDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=10u l=2u ng=5

* CODES AND CLOCK
* Each code is captured on a rising clock edge at a whole number of code periods, and the data
* change half a period earlier. The first code is in the slave latches from the operating point.
VCK ckraw 0 PULSE(0 {vdd} 31.2n 100p 100p 15.525n 31.25n)
RCK ckraw ck 50
$BITS
$LATCHES

* TOP GAIN SETTING
VMW mw 0 {vdd}
RMW2 mw mw2 1k
RMW1 mw mw1 1k
RMW0 mw mw0 1k

* DEVICES UNDER TEST
XDACI vdd 0 ck di3 di2 di1 di0 vbp iip iin dac4
XDACQ vdd 0 ck dq3 dq2 dq1 dq0 vbp iqp iqn dac4
XCORE vdd 0 iip iin iqp iqn oip oin oqp oqn mw2 mw1 mw0 bbcore
XWIIP iip 0 cparasitic c=15f
XWIIN iin 0 cparasitic c=15f
XWIQP iqp 0 cparasitic c=15f
XWIQN iqn 0 cparasitic c=15f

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

.options noopiter
.control
save i(vsip) i(vsin) i(vsqp) i(vsqn)
tran $GRID $TSTOP 0 $TMAX
rusage all
linearize i(vsip) i(vsin) i(vsqp) i(vsqn)
let current_i = i(vsip) - i(vsin)
let current_q = i(vsqp) - i(vsqn)
set wr_singlescale
set wr_vecnames
wrdata tone.txt current_i current_q
.endc
.end
