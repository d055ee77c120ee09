elmtx biasop: divider and driver bias currents into their own blocks at the operating point
.include ../design/bias.spice
.include ../design/div2.spice
.include ../design/driver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* LOADS
* The divider with its LO inputs terminated and the driver at its top tail level, its inputs held
* by the mixer's base load. Zero-volt sources read each bias current.
XBIAS vdd 0 iref vdd vdd vbp ibdiv_out ibdrv_out bias
VDIV ibdiv_out ibdiv 0
VDRV ibdrv_out ibdrv 0
RLOP lop 0 50
RLON lon 0 50
XDIV vdd 0 lop lon ibdiv vdd loip loin loqp loqn div2
RMOP vdd mop 185
RMON vdd mon 185
VDT dt 0 {vdd}
XDRV vdd 0 mop mon ibdrv dt dt vdd rfp rfn driver

.control
op
let ibdiv_ua = 1e6 * i(vdiv)
let ibdrv_ua = 1e6 * i(vdrv)
print ibdiv_ua ibdrv_ua
.endc
.end
