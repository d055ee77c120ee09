balunac: lattice balun alone, loss and input impedance across the band
.include balun.spice

* SOURCE
* 576 ohm differential, split about ground, so the available power is that of a matched load
VSP srcp 0 dc 0 ac 0.5
VSN srcn 0 dc 0 ac 0.5 180
RSP srcp rfp 288
RSN srcn rfn 288

XBALUN rfp rfn out balun
RLOAD out 0 100

.control
ac lin 81 2.40g 2.48g

* LOSS AGAINST THE AVAILABLE POWER
* 1 V differential EMF into 576 ohm offers 1 / (4 x 576) W.
let delivered = mag(v(out))^2 / 100 / 2
let available = 1 / (4 * 576) / 2
let loss_db = 10 * log10(available / delivered)
let zin = (v(rfp) - v(rfn)) / (-i(vsp))
let zin_re = real(zin)
let zin_im = imag(zin)
meas ac loss_2405_db find loss_db at=2.405g
meas ac loss_2442_db find loss_db at=2.4425g
meas ac loss_2480_db find loss_db at=2.48g
meas ac zin_re_ohm find zin_re at=2.4425g
meas ac zin_im_ohm find zin_im at=2.4425g
.endc

.end
