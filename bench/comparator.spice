comparator: trip point of the CDS difference, one mismatch sample and one noise draw a run

* SUPPLY AND BIAS
* VBP from a diode of five DAC units at 50 uA, as in the bias block
VDD vdd 0 {vdd}
IBP vbp 0 50u
XPV vbp vbp vdd vdd sg13_lv_pmos w=30u l=3u ng=5
XWVBP vbp 0 cparasitic c=20f

* MIXER OUTPUT STAND-IN
* The pair sits 0.37 V below VDD with 10 mV between the sides in state A, which the CDS must
* remove. The previous decision's state B leaves it 5 mV lower, so the zero phase must track a step.
* State B moves the difference down by DELTA plus the noise draw. Each change takes 10 ns, as the
* quad gate feeds settle. VNP carries the noise analyses' input.
VPREV prev 0 PWL(0 1 10n 0)
VCHOP chop 0 PWL(0 0 250n 0 260n 1)
VDELTA delta 0 dc 0
VDRAW draw 0 dc 0
BSP spb 0 V = {vdd} - 0.37 + 5m - 2.5m*v(prev) - v(chop)*(v(delta)+v(draw))/2
BSN sn 0 V = {vdd} - 0.37 - 5m + 2.5m*v(prev) + v(chop)*(v(delta)+v(draw))/2
VNP spb sp dc 0 ac 1
RSP sp mop 185 noisy=0
RSN sn mon 185 noisy=0
CQP mop 0 0.1p $ quad drains
CQN mon 0 0.1p

* DRIVER INPUT COUPLING
* With the driver off in trim mode its pair bias sits near VSS.
XCDP mop dgp cap_cmim w=55u l=55u
XCDN mon dgn cap_cmim w=55u l=55u
XRDP dgp 0 0 rhigh w=0.5u l=6u b=0
XRDN dgn 0 0 rhigh w=0.5u l=6u b=0
CGP dgp 0 0.3p
CGN dgn 0 0.3p

* CONTROLS
* One decision of 17 cycles at 32 MHz, from the op with AZ high: AZ falls after state A and
* LATCH is high for the last cycle of state B.
VAZ az0 0 PWL(0 {vdd} 250n {vdd} 250.1n 0)
RAZ az0 az 1k
VLT lt0 0 PWL(0 0 500n 0 500.1n {vdd} 531.25n {vdd} 531.35n 0)
RLT lt0 latch 1k
VEN en0 0 {vdd}
REN en0 en 1k

XDUT vdd 0 vbp mop mon en az latch out comparator
XWOUT out 0 cparasitic c=5f $ lotrim's input and its route

* COMPARE-PHASE ANCHORS
* 100 MOhm from each floating gate to the node that zeroes it gives the noise analysis an operating
* point with AZ low. At 1 TOhm the gate leakage and the current tolerance moved the gates by volts,
* and at 1 GOhm one ss_hot_bcs sample found no operating point. The search opens them.
RA1P xdut.g1p xdut.o1n 100meg noisy=0
RA1N xdut.g1n xdut.o1p 100meg noisy=0
RA2P xdut.g2p xdut.o2n 100meg noisy=0
RA2N xdut.g2n xdut.o2p 100meg noisy=0
RA3P xdut.g3p xdut.o3n 100meg noisy=0
RA3N xdut.g3n xdut.o3p 100meg noisy=0
RA4P xdut.g4p xdut.o4n 100meg noisy=0
RA4N xdut.g4n xdut.o4p 100meg noisy=0

* NOISE OUTPUTS
* the charge frozen on the sampling capacitors, and the latch input
ECSP csp 0 xdut.g1p xdut.lp 1
ECSN csn 0 xdut.g1n xdut.ln 1
ELAT lat 0 xdut.o4n xdut.o4p 1

.control

* RESET NOISE
* kT/C of the sampling capacitors with the switches and the first stage closed on itself
noise v(csp,csn) vnp dec 10 1k 10g
setplot noise2
let reset_uv = 1e6*onoise_total
set reset_uv = "$&reset_uv"

* PREAMPLIFIER NOISE
* Compare phase, referred to the input by the gain at 100 kHz (the 21st point). The CDS takes the
* difference of two samples 250 ns apart, which weights the spectrum by 4 sin^2(pi f T).
alter vaz dc=0
noise v(lat) vnp dec 10 1k 10g
setplot noise3
let f = frequency
let a0 = onoise_spectrum[20]/inoise_spectrum[20]
let npts = length(f)
let density = 4*sin(pi*f*250e-9)^2*(onoise_spectrum/a0)^2
let slices = (f[1,npts-1] - f[0,npts-2])*(density[1,npts-1] + density[0,npts-2])/2
let preamp_uv = 1e6*sqrt(mean(slices)*(npts-1))
let noise_uv = sqrt($reset_uv^2 + preamp_uv^2)
print a0 preamp_uv noise_uv
if a0 < 10
  echo "compare-phase operating point failed"
  let void = no_compare_phase_operating_point
end
set noise_uv = "$&noise_uv"

* NOISE DRAW
* one Gaussian draw a run from the seeded generator, scaled to the estimate
let draw_v = 1e-6*$noise_uv*sgauss(0)
set draw_v = "$&draw_v"
alter vdraw dc=$draw_v
alter ra1p = 1e15
alter ra1n = 1e15
alter ra2p = 1e15
alter ra2n = 1e15
alter ra3p = 1e15
alter ra3n = 1e15
alter ra4p = 1e15
alter ra4n = 1e15

* TRIP SEARCH
* Nine decisions halve a 1.6 mV bracket to 3 uV. OUT is read just before LATCH falls, where
* lotrim reads it.
set lower = -0.8e-3
set upper = 0.8e-3
repeat 9
  let middle = ($lower + $upper)/2
  set middle = "$&middle"
  alter vdelta dc=$middle
  tran 4n 531.1n
  let cmp = v(out)[length(v(out))-1]
  if cmp > 0.6
    set upper = $middle
  else
    set lower = $middle
  end
  destroy
end
let residual_mv = 1000*($lower + $upper)/2
let noise_mv = $noise_uv/1000
let draw_mv = 1000*$draw_v
print noise_mv draw_mv
print residual_mv
rusage all
.endc

.end
