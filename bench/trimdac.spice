trimdac: trim DAC bit currents, span and monotonicity at DC, both paths, one mismatch sample

* SOURCE AND LOAD BLOCKS
.include $ROOT/design/bias.spice
.include $ROOT/design/dac4.spice
.include $ROOT/design/trimdac.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
VEN en0 0 {vdd}
REN en0 en 1k
VLOEN loen0 0 0
RLOEN loen0 loen 1k
XBIAS vdd 0 iref en loen vbp ibdiv ibdrv bias
XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=10u l=2u ng=5
XLDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=10u l=2u ng=5

* DACS AT CODE 8
* CK is held low, so the slave latches hold the code. A nodeset let the operating point fall into the
* wrong state, so each slave node is tied to its held level through 10 kOhm, which carries no
* current once the latch is there.
VCK ck0 0 0
RCK ck0 ck 50
VD3 d30 0 {vdd}
VD0 d00 0 0
RD3 d30 d3 50
RD2 d00 d2 50
RD1 d00 d1 50
RD0 d00 d0 50
XDACI vdd 0 ck d3 d2 d1 d0 vbp iip iin dac4
XDACQ vdd 0 ck d3 d2 d1 d0 vbp iqp iqn dac4
RHI3 xdaci.xf3.sa 0 10k
RHI2 xdaci.xf2.sa vdd 10k
RHI1 xdaci.xf1.sa vdd 10k
RHI0 xdaci.xf0.sa vdd 10k
RHQ3 xdacq.xf3.sa 0 10k
RHQ2 xdacq.xf2.sa vdd 10k
RHQ1 xdacq.xf1.sa vdd 10k
RHQ0 xdacq.xf0.sa vdd 10k

* CORE AT THE TOP GAIN SETTING
* The array drains sit on a fixed 0.4 V, the quad sources' level. At DC the diode voltage does not
* depend on them.
VMW mw 0 {vdd}
RMW2 mw mw2 1k
RMW1 mw mw1 1k
RMW0 mw mw0 1k
XCORE vdd 0 iip iin iqp iqn oip oin oqp oqn mw2 mw1 mw0 bbcore
VQS qs 0 0.4
VQIP qs oip 0
VQIN qs oin 0
VQQP qs oqp 0
VQQN qs oqn 0

* TRIM CODES
* Ten I codes are set in turn, one for each integer value of seq: +0, +1, +3, +7, +15,
* +31, -31, -16, +16 and -0, where each level is the magnitude plus the half unit in the sign's
* direction. The Q code is always the negative of the I code, so that each side of the DAC is
* stepped bit by bit in one of the two paths.
VSEQ seq 0 0
BTI5 ti50 0 V = {vdd}*((abs(v(seq)-6.5) < 1) + (abs(v(seq)-9) < 0.5))
BTQ5 tq50 0 V = {vdd}*((abs(v(seq)-3) < 2.5) + (abs(v(seq)-8) < 0.5) + (abs(v(seq)) < 0.5))
BT4 t40 0 V = {vdd}*(abs(v(seq)-6.5) < 2)
BT3 t30 0 V = {vdd}*(abs(v(seq)-5) < 1.5)
BT2 t20 0 V = {vdd}*(abs(v(seq)-4.5) < 2)
BT1 t10 0 V = {vdd}*(abs(v(seq)-4) < 2.5)
BT0 t00 0 V = {vdd}*(abs(v(seq)-3.5) < 3)
RTI5 ti50 ti5 1k
RTI4 t40 ti4 1k
RTI3 t30 ti3 1k
RTI2 t20 ti2 1k
RTI1 t10 ti1 1k
RTI0 t00 ti0 1k
RTQ5 tq50 tq5 1k
RTQ4 t40 tq4 1k
RTQ3 t30 tq3 1k
RTQ2 t20 tq2 1k
RTQ1 t10 tq1 1k
RTQ0 t00 tq0 1k

* DEVICES UNDER TEST
* The sense sources read each trim output into its diode.
XTRI vdd 0 vbp en ti5 ti4 ti3 ti2 ti1 ti0 tip tin trimdac
XTRQ vdd 0 vbp en tq5 tq4 tq3 tq2 tq1 tq0 tqp tqn trimdac
VSIP tip iip 0
VSIN tin iin 0
VSQP tqp iqp 0
VSQN tqn iqn 0
XWTIP tip 0 cparasitic c=10f
XWTIN tin 0 cparasitic c=10f
XWTQP tqp 0 cparasitic c=10f
XWTQN tqn 0 cparasitic c=10f

.options noopiter
.control
save i(vsip) i(vsin) i(vsqp) i(vsqn) v(iip) v(iin) v(iqp) v(iqn) v(vdd) v(xtri.s4) v(xtrq.s4)

* ONE OPERATING POINT A CODE
* A dc sweep across the codes took 2000 Newton iterations a mismatch sample, because a bit that
* turns on often failed to converge from the previous point and fell back on gmin stepping. An
* operating point from scratch for each code (gmin stepping at once) takes about 90. Each result
* is carried back to the constants plot through a variable, which keeps six digits (0.1 nA at
* full scale).
let trim_i = 0*vector(10)
let trim_q = 0*vector(10)
let diode = 0*vector(10)
set results = $curplot
let n = 0
while n < 10
  alter vseq dc = $&n
  op
  let value = i(vsip) - i(vsin)
  set value_i = "$&value"
  let value = i(vsqn) - i(vsqp)
  set value_q = "$&value"
  let value = v(iip)
  set value_v = "$&value"
  let value = v(vdd) - max(v(xtri.s4), v(xtrq.s4))
  set value_h = "$&value"
  setplot $results
  if n = 5
    let source_vsd_v = $value_h
  end
  let trim_i[n] = $value_i
  let trim_q[n] = $value_q
  let diode[n] = $value_v
  destroy op1
  let n = n + 1
end

* STANDBY
* EN low with the last code still set. The sources must be off and the clamps must hold every
* mirror input at VSS.
alter ven dc = 0
op
let value = 1000*max(max(abs(v(iip)), abs(v(iin))), max(abs(v(iqp)), abs(v(iqn))))
set value_v = "$&value"
let value = 1e9*max(max(abs(i(vsip)), abs(i(vsin))), max(abs(i(vsqp)), abs(i(vsqn))))
set value_i = "$&value"
setplot $results
let standby_diode_mv = $value_v
let standby_clamp_na = $value_i
print standby_diode_mv standby_clamp_na

* DIFFERENTIAL TRIM CURRENT
* The Q code is the negative of the I code, so trim_q is read as N minus P and both vectors hold
* the same code sequence.
let path = 0
while path < 2
  if path = 0
    let d = trim_i
  else
    let d = trim_q
  end

* LSB AND RANGE
  let top = d[5]
  let bottom = -d[6]
  let lsb = (top + bottom)/63
  let lsb_ua = 1e6*lsb
  print lsb_ua
  let range_ua = 1e6*top
  if bottom < top
    let range_ua = 1e6*bottom
  end
  print range_ua

* STEPS
* Counting up from m to m + 1 sets the lowest clear bit t of m and clears the bits below it, so
* the step is bit t less the bits below. The bits come from the codes +1 to +31, each one bit
* more than the last. The 15 to 16 step is also measured directly, and on the other side of zero
* it is built from -0, -16 and -31. The other steps on that side use the bits measured here,
* because both sides draw from the same bit sources. The step across zero is the half unit twice.
  let steps = 0*vector(7)
  let t = 0
  while t < 4
    let steps[t] = d[t + 1] - d[t] - (d[t] - d[0])
    let t = t + 1
  end
  let steps[4] = d[8] - d[4]
  let steps[5] = d[9] - 2*d[7] + d[6]
  let steps[6] = d[0] - d[9]
  let min_step_ua = 1e6*vecmin(steps)
  print min_step_ua
  let dnl_lsb = vecmax(abs(steps/lsb - 1))
  print dnl_lsb

* LOAD CHECK
* superposition_lsb compares the direct 15 to 16 step with the step built from the bits, and
* side_lsb compares the two full-scale ends.
  let superposition_lsb = abs(d[8] - d[4] - (d[5] - d[4] - (d[4] - d[0])))/lsb
  let side_lsb = abs(top - bottom)/lsb
  let half_lsb = (d[0] - d[9])/2/lsb
  print superposition_lsb side_lsb half_lsb
  let path = path + 1
end

* LOAD AND HEADROOM
* dv_top_mv is the I diode's move from code 0 to +31, and source_vsd_v the drain-source voltage of
* the bit-4 source at full scale, the lower of I and Q.
let dv_top_mv = 1000*abs(diode[5] - diode[0])
print dv_top_mv source_vsd_v

rusage all
.endc

.end
