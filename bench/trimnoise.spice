trimnoise: trim DAC noise at the I transconductor outputs against the baseband's own, .noise estimate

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
* CK is held low and each slave latch is tied to its held level, as in the trimdac bench. The ties
* are noiseless because they stand in for nothing on the chip.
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
RHI3 xdaci.xf3.sa 0 10k noisy=0
RHI2 xdaci.xf2.sa vdd 10k noisy=0
RHI1 xdaci.xf1.sa vdd 10k noisy=0
RHI0 xdaci.xf0.sa vdd 10k noisy=0
RHQ3 xdacq.xf3.sa 0 10k noisy=0
RHQ2 xdacq.xf2.sa vdd 10k noisy=0
RHQ1 xdacq.xf1.sa vdd 10k noisy=0
RHQ0 xdacq.xf0.sa vdd 10k noisy=0

* CORE AT THE TOP GAIN SETTING
* The I array drains sit on a fixed 0.4 V, the quad sources' level, through sense sources. The
* current-controlled sources turn the differential drain current into v(out) at 1 V per mA and add
* no noise.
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
HP outp 0 VQIP 1k
HN out outp VQIN -1k
VIN nin 0 dc 0 ac 1
RIN nin 0 1k

* TRIM CODE
* I at +31 puts the whole trim current into one side, where its noise is largest. seq = 0 is
* code 0, where every bit flows into the dump.
VSEQ seq 0 0
BT5 t50 0 V = 0
BT4 t40 0 V = {vdd}*(v(seq) > 0.5)
RTI5 t50 ti5 1k noisy=0
RTI4 t40 ti4 1k noisy=0
RTI3 t40 ti3 1k noisy=0
RTI2 t40 ti2 1k noisy=0
RTI1 t40 ti1 1k noisy=0
RTI0 t40 ti0 1k noisy=0
RTQ t50 tq 1k noisy=0

* DEVICES UNDER TEST
XTRI vdd 0 vbp en ti5 ti4 ti3 ti2 ti1 ti0 tip tin trimdac
XTRQ vdd 0 vbp en tq tq tq tq tq tq tqp tqn trimdac
VSIP tip iip 0
VSIN tin iin 0
XWTIP tip 0 cparasitic c=10f
XWTIN tin 0 cparasitic c=10f
VSQP tqp iqp 0
VSQN tqn iqn 0

* KLU gives wrong .noise results in this ngspice, so the sparse solver is set here.
.options sparse noopiter
.control

* BASEBAND ALONE
* Integrated from 1 kHz to 4 MHz, the baseband band of the chain's tone. Every result is carried
* to the constants plot through a variable, as each analysis opens a plot of its own.
op
noise v(out) vin dec 20 1k 4meg
setplot noise2
let value = onoise_total^2
set baseband = "$&value"
setplot noise1
let value = onoise_spectrum[length(onoise_spectrum) - 1]^2
set baseband_spot = "$&value"
destroy all

* TRIM AT FULL SCALE
alter vseq dc = 1
op
let trim_ua = 1e6*(i(vsip) - i(vsin))
print trim_ua
noise v(out) vin dec 20 1k 4meg
setplot noise2
let value = onoise_total^2
set total = "$&value"
setplot noise1
let value = onoise_spectrum[length(onoise_spectrum) - 1]^2
set total_spot = "$&value"
setplot const

* NOISE RATIO
* Each ratio is a difference of two noise powers. If the devices made no noise in .noise, both
* would be zero and the ratio would read as met, so that case is printed as a failing ratio.
let baseband = $baseband
let total = $total
let baseband_na = 1e6*sqrt(baseband)
let trim_na = 1e6*sqrt(abs(total - baseband))
print baseband_na trim_na
let silent = 0
if baseband <= 0
  let silent = 1
end
if total <= baseband
  let silent = 1
end
if silent
  echo trim_noise_ratio = 1e3
  echo noise check failed: the baseband or the trim DAC made no noise in .noise
else
  let trim_noise_ratio = (total - baseband)/baseband
  let spot_ratio_4mhz = ($total_spot - $baseband_spot)/$baseband_spot
  print trim_noise_ratio spot_ratio_4mhz
end

rusage all
.endc

.end
