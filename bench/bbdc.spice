bbdc: baseband differential DC error, two DACs and the core into the mixer quads

* SOURCE AND LOAD BLOCKS
* Included for the core's own configuration, which lists bbcore alone. Where a configuration
* lists these blocks, its own copies replace them.
.include $ROOT/design/bias.spice
.include $ROOT/design/dac4.spice
.include $ROOT/design/mixer.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=10u l=2u ng=5
XLDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=10u l=2u ng=5

* CLOCK
* Low at the operating point, one edge for each code, then stopped while the filters settle
VCK ck0 0 PWL(0 0 5n 0 5.05n {vdd} 355n {vdd} 355.05n 0 370n 0 370.05n {vdd})
RCK ck0 ck 50

* CODES
* I path 14 then 1, Q path 1 then 14. The bits change at 360 ns, between the clock edges.
VDI3 di30 0 PWL(0 {vdd} 360n {vdd} 360.05n 0)
VDI2 di20 0 PWL(0 {vdd} 360n {vdd} 360.05n 0)
VDI1 di10 0 PWL(0 {vdd} 360n {vdd} 360.05n 0)
VDI0 di00 0 PWL(0 0 360n 0 360.05n {vdd})
VDQ3 dq30 0 PWL(0 0 360n 0 360.05n {vdd})
VDQ2 dq20 0 PWL(0 0 360n 0 360.05n {vdd})
VDQ1 dq10 0 PWL(0 0 360n 0 360.05n {vdd})
VDQ0 dq00 0 PWL(0 {vdd} 360n {vdd} 360.05n 0)
RDI3 di30 di3 50
RDI2 di20 di2 50
RDI1 di10 di1 50
RDI0 di00 di0 50
RDQ3 dq30 dq3 50
RDQ2 dq20 dq2 50
RDQ1 dq10 dq1 50
RDQ0 dq00 dq0 50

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
tran 10n 720n

* SETTLED CURRENTS
meas tran ipa avg i(vsip) from=300n to=350n
meas tran ina avg i(vsin) from=300n to=350n
meas tran qpa avg i(vsqp) from=300n to=350n
meas tran qna avg i(vsqn) from=300n to=350n
meas tran ipb avg i(vsip) from=670n to=720n
meas tran inb avg i(vsin) from=670n to=720n
meas tran qpb avg i(vsqp) from=670n to=720n
meas tran qnb avg i(vsqn) from=670n to=720n

* FULL SCALE OF EACH PATH
* Codes 14 and 1 are 13 LSB either side of mid-scale, so half their difference is 13/15 of the
* full-scale tone current that this corner delivers at the quads (about 1.2 mA at 15 x 10 uA x 8).
let full_scale_i = ((ipa-ina)-(ipb-inb))/2*15/13
let full_scale_q = ((qpb-qnb)-(qpa-qna))/2*15/13
let full_scale_ma = 1000*full_scale_i
if full_scale_q < full_scale_i
  let full_scale_ma = 1000*full_scale_q
end

* OFFSET OF EACH PATH
* Complementary codes give equal and opposite ideal outputs, so their mean is the offset.
let error_i = 100*((ipa-ina)+(ipb-inb))/2/full_scale_i
let error_q = 100*((qpa-qna)+(qpb-qnb))/2/full_scale_q
let dc_error_pct = error_q
if abs(error_i) > abs(error_q)
  let dc_error_pct = error_i
end
print full_scale_ma error_i error_q
print dc_error_pct
.endc

.end
