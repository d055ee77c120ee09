model core: DC transfer of both baseband paths at DAC code pairs, top gain setting, quads at rest

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref vbp ibdiv ibdrv bias
XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=10u l=2u ng=5
XLDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=10u l=2u ng=5

* CODES
* The clock stays low, so each DAC slave latch holds. Its state is set for the operating point of
* each code pair, where the filters have settled by definition.
.param code_i=0
.param i3={floor(code_i/8)}
.param i2={floor(code_i/4)-2*floor(code_i/8)}
.param i1={floor(code_i/2)-2*floor(code_i/4)}
.param i0={code_i-2*floor(code_i/2)}
.param code_q=0
.param q3={floor(code_q/8)}
.param q2={floor(code_q/4)-2*floor(code_q/8)}
.param q1={floor(code_q/2)-2*floor(code_q/4)}
.param q0={code_q-2*floor(code_q/2)}
VDI3 di3r 0 {i3*vdd}
VDI2 di2r 0 {i2*vdd}
VDI1 di1r 0 {i1*vdd}
VDI0 di0r 0 {i0*vdd}
RDI3 di3r di3 50
RDI2 di2r di2 50
RDI1 di1r di1 50
RDI0 di0r di0 50
VDQ3 dq3r 0 {q3*vdd}
VDQ2 dq2r 0 {q2*vdd}
VDQ1 dq1r 0 {q1*vdd}
VDQ0 dq0r 0 {q0*vdd}
RDQ3 dq3r dq3 50
RDQ2 dq2r dq2 50
RDQ1 dq1r dq1 50
RDQ0 dq0r dq0 50
VCK ck 0 0
.ic v(xdaci.xf0.sa)={(1-i0)*vdd} v(xdaci.xf0.sb)={i0*vdd} v(xdaci.xf0.sc)={(1-i0)*vdd}
.ic v(xdaci.xf1.sa)={(1-i1)*vdd} v(xdaci.xf1.sb)={i1*vdd} v(xdaci.xf1.sc)={(1-i1)*vdd}
.ic v(xdaci.xf2.sa)={(1-i2)*vdd} v(xdaci.xf2.sb)={i2*vdd} v(xdaci.xf2.sc)={(1-i2)*vdd}
.ic v(xdaci.xf3.sa)={(1-i3)*vdd} v(xdaci.xf3.sb)={i3*vdd} v(xdaci.xf3.sc)={(1-i3)*vdd}
.ic v(xdacq.xf0.sa)={(1-q0)*vdd} v(xdacq.xf0.sb)={q0*vdd} v(xdacq.xf0.sc)={(1-q0)*vdd}
.ic v(xdacq.xf1.sa)={(1-q1)*vdd} v(xdacq.xf1.sb)={q1*vdd} v(xdacq.xf1.sc)={(1-q1)*vdd}
.ic v(xdacq.xf2.sa)={(1-q2)*vdd} v(xdacq.xf2.sb)={q2*vdd} v(xdacq.xf2.sc)={(1-q2)*vdd}
.ic v(xdacq.xf3.sa)={(1-q3)*vdd} v(xdacq.xf3.sb)={q3*vdd} v(xdacq.xf3.sc)={(1-q3)*vdd}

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
XMIX vdd 0 qip qin qqp qqn loip loin loqp loqn rl1 rl0 mop mon mixer

.control
save i(vsip) i(vsin) i(vsqp) i(vsqn)
$PAIRS
foreach index $INDICES
  let code_i_now = code_i_$index
  let code_q_now = code_q_$index
  alterparam code_i = $&code_i_now
  alterparam code_q = $&code_q_now
  reset
  tran 10p 20p
  let current_i_$index = i(vsip)[0] - i(vsin)[0]
  let current_q_$index = i(vsqp)[0] - i(vsqn)[0]
  print current_i_$index current_q_$index
end
.endc
.end
