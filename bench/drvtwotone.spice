* drvtwotone: driver counter-IM3 from the 3fLO-fBB line, per tail code
.param vdd=1.2
.param wanted=1e-3 spur=1e-4 code1=1 code0=1
.include bench/balun.spice

* SUPPLIES AND BIAS
VDRV vdrv 0 {vdd}
VMIX vmix 0 {vdd}
IB vmix ibdrv 53u
RB vmix ibdrv 1meg
VDT1 vdt1 0 {code1*vdd}
VDT0 vdt0 0 {code0*vdd}
RDT1 vdt1 dt1 1k
RDT0 vdt0 dt0 1k

* MIXER OUTPUT NETWORK
* Norton form of each mixer side: its load to VDD and the quad current, which carries the wanted
* line (fLO+fBB) and the 3fLO-fBB line in antiphase between the sides.
XRLP vmix mop 0 rppd w=4u l=2.58u b=0
XRLN vmix mon 0 rppd w=4u l=2.58u b=0
XCLP vmix mop cap_cmim w=14.6u l=14.6u
XCLN vmix mon cap_cmim w=14.6u l=14.6u
ISP mop 0 dc 1.6m sin(1.6m {wanted} 2.404g 0 0 0)
ISN mon 0 dc 1.6m sin(1.6m {wanted} 2.404g 0 0 180)
ISP3 mop 0 dc 0 sin(0 {spur} 7.196g 0 0 0)
ISN3 mon 0 dc 0 sin(0 {spur} 7.196g 0 0 180)
ITEST mop mon dc 0 ac 1

* DRIVER AND LOAD
Xdut vdrv 0 mop mon ibdrv dt1 dt0 vdrv rfp rfn driver
Xbalun rfp rfn out balun
RLOAD out 0 100

.control
save v(mop) v(mon) v(out)

* SOURCE CALIBRATION
* Each line is set at MOP-MON from a small-signal run: the wanted line at 0.15 V peak differential
* and the 3fLO-fBB line 20 dB below it.
ac lin 1 2.404g 2.404g
let transfer = mag(v(mop)-v(mon))
let drive_wanted = 0.15/transfer
set drive_wanted = "$&drive_wanted"
ac lin 1 7.196g 7.196g
let transfer = mag(v(mop)-v(mon))
let drive_spur = 0.015/transfer
set drive_spur = "$&drive_spur"
alterparam wanted = $drive_wanted
alterparam spur = $drive_spur

* TAIL CODES
* One coherent 250 ns window (4 MHz bins) after 30 ns of settling.
foreach code 3 2 1
  let bit1 = floor($code/2)
  let bit0 = $code - 2*bit1
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  tran 2p 280n 30n 4p
  linearize v(mop) v(mon) v(out)
  let vin = v(mop)-v(mon)
  let phase_wanted = 2*pi*2.404e9*time
  let phase_spur = 2*pi*7.196e9*time
  let phase_product = 2*pi*2.388e9*time
  let in_wanted = sqrt(mean(vin*cos(phase_wanted))^2 + mean(vin*sin(phase_wanted))^2)
  let in_spur = sqrt(mean(vin*cos(phase_spur))^2 + mean(vin*sin(phase_spur))^2)
  let out_wanted = sqrt(mean(v(out)*cos(phase_wanted))^2 + mean(v(out)*sin(phase_wanted))^2)
  let out_product = sqrt(mean(v(out)*cos(phase_product))^2 + mean(v(out)*sin(phase_product))^2)
  let cim3_dbc_dt$code = 20*log10(out_wanted/out_product)
  let spur_dbc_in_dt$code = 20*log10(in_wanted/in_spur)
  let pout_dbm_dt$code = 10*log10((2*out_wanted)^2/200/1e-3)
  print cim3_dbc_dt$code spur_dbc_in_dt$code pout_dbm_dt$code
end
.endc
.end
