model filter: small-signal current transfer of both baseband paths at each mirror width, and the output noise

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=10u l=2u ng=5
XLDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=10u l=2u ng=5

* DAC STAND-INS
* Mid-scale current into each diode behind 1 MOhm, driven differentially.
IIP vdd iip dc 125u ac 0.5u
IIN vdd iin dc 125u ac 0.5u 180
IQP vdd iqp dc 125u ac 0.5u
IQN vdd iqn dc 125u ac 0.5u 180
RIP vdd iip 1meg
RIN vdd iin 1meg
RQP vdd iqp 1meg
RQN vdd iqn 1meg
XWIIP iip 0 cparasitic c=15f
XWIIN iin 0 cparasitic c=15f
XWIQP iqp 0 cparasitic c=15f
XWIQN iqn 0 cparasitic c=15f

* MIRROR WIDTH
VMW2 mw2r 0 {vdd}
VMW1 mw1r 0 {vdd}
VMW0 mw0r 0 {vdd}
RMW2 mw2r mw2 1k
RMW1 mw1r mw1 1k
RMW0 mw0r mw0 1k

XCORE vdd 0 iip iin iqp iqn oip oin oqp oqn mw2 mw1 mw0 bbcore

* MIXER LOAD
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

* NOISE READ-OUT
* Noiseless 1 V/A copies of the quad currents, so .noise can take the differential current as a voltage.
HIP nip 0 VSIP 1
HIN nin 0 VSIN 1
HQP nqp 0 VSQP 1
HQN nqn 0 VSQN 1

.control
let vdd_now = @vdd[dc]
set wr_singlescale
set wr_vecnames

* TRANSFER AT EACH MIRROR WIDTH
foreach width $WIDTHS
  let bit2 = floor($width / 4)
  let bit1 = floor($width / 2) - 2 * bit2
  let bit0 = $width - 2 * floor($width / 2)
  alter vmw2 dc = $&bit2 * $&vdd_now
  alter vmw1 dc = $&bit1 * $&vdd_now
  alter vmw0 dc = $&bit0 * $&vdd_now
  ac $AC_SWEEP
  let transfer_i = (i(vsip) - i(vsin)) / 1u
  let transfer_q = (i(vsqp) - i(vsqn)) / 1u
  let re_i = real(transfer_i)
  let im_i = imag(transfer_i)
  let re_q = real(transfer_q)
  let im_q = imag(transfer_q)
  wrdata filter_w$width re_i im_i re_q im_q
end

* OUTPUT NOISE AT THE TOP WIDTH
alter vmw2 dc = $&vdd_now
alter vmw1 dc = $&vdd_now
alter vmw0 dc = $&vdd_now
noise v(nip, nin) iip $NOISE_SWEEP
setplot previous
wrdata noise_i.txt onoise_spectrum
noise v(nqp, nqn) iqp $NOISE_SWEEP
setplot previous
wrdata noise_q.txt onoise_spectrum
.endc
.end
