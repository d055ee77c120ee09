bbline: counter-IM3 of the baseband, two DACs and the core into the mixer quads
.include codes.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=10u l=2u ng=5
XLDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=10u l=2u ng=5

* CLOCK
* 32 MHz, rising half a period after each code change
VCK ck0 0 PULSE(0 {vdd} 15.625n 50p 50p 15.575n 31.25n)
RCK ck0 ck 50

* CODES
* the joint tone table, each bit behind 50 ohm
XCODES di3 di2 di1 di0 dq3 dq2 dq1 dq0 codes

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
* The sense sources read the current into each drain.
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
save i(vsip) i(vsin) i(vsqp) i(vsqn)
tran 0.5n 350n
linearize
let i_oip = i(vsip)
let i_oin = i(vsin)
let i_oqp = i(vsqp)
let i_oqn = i(vsqn)
* one time column and named currents, from 0 to 350 ns, for the spectrum script
set wr_singlescale
set wr_vecnames
wrdata bbline.txt i_oip i_oin i_oqp i_oqn
.endc

.end
