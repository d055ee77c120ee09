* drvstack: driver stack headroom over the swing, CW at the wanted line
.param vdd=1.2
.param drive=1e-3
.include bench/balun.spice

* SUPPLIES AND BIAS
VDRV vdrv 0 {vdd}
VMIX vmix 0 {vdd}
IB vmix ibdrv 53u
RB vmix ibdrv 1meg
VDT vdt 0 {vdd}
RDT1 vdt dt1 1k
RDT0 vdt dt0 1k

* MIXER OUTPUT NETWORK
* Norton form of each mixer side: its base load and capacitance to VDD and the quad current,
* 1.6 mA standing plus an antiphase 2.404 GHz line.
XRLP vmix mop 0 rppd w=4u l=2.58u b=0
XRLN vmix mon 0 rppd w=4u l=2.58u b=0
XCLP vmix mop cap_cmim w=14.6u l=14.6u
XCLN vmix mon cap_cmim w=14.6u l=14.6u
ISP mop 0 dc 1.6m ac 1 sin(1.6m {drive} 2.404g 0 0 0)
ISN mon 0 dc 1.6m ac 1 180 sin(1.6m {drive} 2.404g 0 0 180)

* DRIVER AND LOAD
Xdut vdrv 0 mop mon ibdrv dt1 dt0 vdrv rfp rfn driver
Xbalun rfp rfn out balun
RLOAD out 0 100

.control
save v(mop) v(mon) v(rfp) v(rfn)
save @n.xdut.xm5.nsg13_lv_nmos[vds] @n.xdut.xm5.nsg13_lv_nmos[vdss]
save @n.xdut.xm1.nsg13_lv_nmos[vds] @n.xdut.xm1.nsg13_lv_nmos[vdss] @n.xdut.xm2.nsg13_lv_nmos[vds] @n.xdut.xm2.nsg13_lv_nmos[vdss]
save @n.xdut.xm3.nsg13_lv_nmos[vds] @n.xdut.xm3.nsg13_lv_nmos[vdss] @n.xdut.xm4.nsg13_lv_nmos[vds] @n.xdut.xm4.nsg13_lv_nmos[vdss]

* SOURCE CALIBRATION
ac lin 1 2.404g 2.404g
let transfer = mag(v(mop)-v(mon))
let per_volt = 1/transfer
set per_volt = "$&per_volt"

* STACK OVER THE SWING
* The least vds - vdsat of each device over 60 periods, after 10 ns of settling. The trough is the
* lowest drain voltage of the same run. 0.15 V is the planned driver input and 0.17 V the largest
* that the chain has delivered.
foreach amplitude 150 170
  let drive_now = $amplitude*1e-3*$per_volt
  alterparam drive = $&drive_now
  reset
  tran 5p 34.96n 10n 5p
  let trough = vecmin(v(rfp))
  if vecmin(v(rfn)) < trough
    let trough = vecmin(v(rfn))
  end
  let trough_v_a$amplitude = trough
  let tail_margin_v_a$amplitude = vecmin(@n.xdut.xm5.nsg13_lv_nmos[vds] - @n.xdut.xm5.nsg13_lv_nmos[vdss])
  let pair_p = vecmin(@n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss])
  let pair_n = vecmin(@n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss])
  if pair_n < pair_p
    let pair_p = pair_n
  end
  let pair_margin_v_a$amplitude = pair_p
  let cascode_p = vecmin(@n.xdut.xm3.nsg13_lv_nmos[vds] - @n.xdut.xm3.nsg13_lv_nmos[vdss])
  let cascode_n = vecmin(@n.xdut.xm4.nsg13_lv_nmos[vds] - @n.xdut.xm4.nsg13_lv_nmos[vdss])
  if cascode_n < cascode_p
    let cascode_p = cascode_n
  end
  let cascode_margin_v_a$amplitude = cascode_p
  print trough_v_a$amplitude tail_margin_v_a$amplitude pair_margin_v_a$amplitude cascode_margin_v_a$amplitude
end
.endc
.end
