standby: supply current of the whole chain with EN low, from a transient
.include ../design/elmtx.spice
.include balun.spice
.param max_step=0.5n
.csparam max_step={max_step}

* SUPPLY
* The reference comes from a PMOS mirror on a supply of its own, as it would from the chip's
* reference block, so that opening the IREF path stops its current instead of raising the pin
* without limit. Only the IP's own supply is measured.
VDD vdd 0 {vdd}
VREFSUP refsup 0 {vdd}
IREFB refgate 0 50u
XPREFD refgate refgate refsup refsup sg13_lv_pmos w=10u l=2u ng=2
XPREF iref refgate refsup refsup sg13_lv_pmos w=10u l=2u ng=2

* STANDBY
* EN, LOEN and every trim pin low; the gain pins at the lowest setting, as txctl leaves them
VOFF offraw 0 0
ROFF offraw off 1k
VON onraw 0 {vdd}
RON onraw on 1k

* CLOCK KEPT RUNNING
* The system clock runs on for the logic, so the IP must stop it inside.
VCK ckraw 0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCK ckraw ck 50

* LO OFF
VLO loraw 0 0
RLOP loraw lop 50
RLON loraw lon 50

XDUT vdd 0 iref ck off off off off off off off off lop lon off off off on on off on rfp rfn
+ off off off off off off off off off off off off off off off off off off off off off cmp elmtx
XBALUN rfp rfn out balun
RLOAD out 0 100

.control
save i(vdd) v(vdd) v(xdut.ckg) v(xdut.vbp) v(xdut.iip) v(xdut.ibdiv)
* The step was set by a run against half of it.
tran 0.5n 400n 0 $&max_step
meas tran idd avg i(vdd) from=200n to=400n
meas tran ckg_max max v(xdut.ckg) from=200n to=400n
meas tran vbp_min min v(xdut.vbp) from=200n to=400n
meas tran iip_max max v(xdut.iip) from=200n to=400n
let idd_ua = -1e6 * idd
let vbp_below_vdd_mv = 1000 * (v(vdd)[0] - vbp_min)
let ckg_max_mv = 1000 * ckg_max
let diode_max_mv = 1000 * iip_max
print vbp_below_vdd_mv ckg_max_mv diode_max_mv
print idd_ua
rusage all
.endc
.end
