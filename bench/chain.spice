elmtx chain: 4 MHz single-sideband tone at the top gain setting
.include ../design/elmtx.spice
.include balun.spice
.include codes.spice
.param flo=4.88e9

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* CODES AND CLOCK
XCODES di3 di2 di1 di0 dq3 dq2 dq1 dq0 codes
VCK ckraw 0 PULSE(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
RCK ckraw ck 50

* LO, 0 dBm AVAILABLE FROM EACH 50 OHM SIDE
VLOP lopraw 0 SIN(0 0.632 {flo} 0 0 0)
VLON lonraw 0 SIN(0 0.632 {flo} 0 0 180)
RLOP lopraw lop 50
RLON lonraw lon 50

* TOP GAIN SETTING
VMW mwraw 0 {vdd}
RMW2 mwraw mw2 1k
RMW1 mwraw mw1 1k
RMW0 mwraw mw0 1k
VRL rlraw 0 0
RRL1 rlraw rl1 1k
RRL0 rlraw rl0 1k
VDT dtraw 0 {vdd}
RDT1 dtraw dt1 1k
RDT0 dtraw dt0 1k

XDUT vdd 0 iref ck di3 di2 di1 di0 dq3 dq2 dq1 dq0 lop lon mw2 mw1 mw0 rl1 rl0 dt1 dt0 rfp rfn elmtx
XBALUN rfp rfn out balun
RLOAD out 0 100

.control
save v(out) v(vdd) i(vdd) v(xdut.mop) v(xdut.mon) v(xdut.xdrv.inp) v(xdut.xdrv.inn)
tran 10p 350n

* supply power and the mixer's headroom over the window
meas tran idd avg i(vdd) from=100n to=350n
meas tran mop_min min v(xdut.mop) from=100n to=350n
meas tran mon_min min v(xdut.mon) from=100n to=350n
let pdc_mw = -1000 * idd * v(vdd)[0]
let lowest = mop_min
if mon_min < lowest
  let lowest = mon_min
end
let mixer_drop_max_v = v(vdd)[0] - lowest
let drive = v(xdut.xdrv.inp) - v(xdut.xdrv.inn)
meas tran drive_pp pp drive from=100n to=350n
let driver_input_vpk = drive_pp / 2
print pdc_mw mixer_drop_max_v driver_input_vpk
rusage all
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(out)
.endc
.end
