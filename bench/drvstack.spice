* drvstack: driver stack headroom at the swing trough, operating point
.param vdd=1.2
.param drive=0.15
.param trough=0.511
.param crest={2*(vdd-0.056)-trough} $ mirror of the trough about the drain DC level, 56 mV under VDD
.include bench/balun.spice

* SUPPLIES AND BIAS
VDRV vdrv 0 {vdd}
VMIX vmix 0 {vdd}
IB vmix ibdrv 53u
RB vmix ibdrv 1meg
VDT vdt 0 {vdd}
RDT1 vdt dt1 1k
RDT0 vdt dt0 1k

* MIXER OUTPUT NETWORK AT DC
XRLP vmix mop 0 rppd w=4u l=2.8u b=0
XRLN vmix mon 0 rppd w=4u l=2.8u b=0
XCLP vmix mop cap_cmim w=14.6u l=14.6u
XCLN vmix mon cap_cmim w=14.6u l=14.6u
ISP mop 0 1.6m
ISN mon 0 1.6m

* DRIVER AND LOAD
Xdut vdrv 0 mop mon ibdrv dt1 dt0 rfp rfn driver
Xbalun rfp rfn out balun
RLOAD out 0 100

* TROUGH CONDITION
* The input is AC-coupled, so the peak drive is applied at the pair gates against their bias node,
* the whole 0.15 V peak differential with no coupling loss. The drains are held at the trough and
* crest that drvcw prints at 0.15 V for this corner (rfp_min_a150).
VGP xdut.inp xdut.pairbias {drive/2}
VGN xdut.inn xdut.pairbias {-drive/2}
VRFP rfp 0 {trough}
VRFN rfn 0 {crest}

.control
op
let tail_vds = @n.xdut.xm5.nsg13_lv_nmos[vds]
let tail_vdsat = @n.xdut.xm5.nsg13_lv_nmos[vdss]
let pair_vds = @n.xdut.xm1.nsg13_lv_nmos[vds]
let pair_vdsat = @n.xdut.xm1.nsg13_lv_nmos[vdss]
let cascode_vds = @n.xdut.xm3.nsg13_lv_nmos[vds]
let cascode_vdsat = @n.xdut.xm3.nsg13_lv_nmos[vdss]
let tail_margin_v = tail_vds - tail_vdsat
let pair_margin_v = pair_vds - pair_vdsat
let cascode_margin_v = cascode_vds - cascode_vdsat
let pair_id_ma = @n.xdut.xm1.nsg13_lv_nmos[ids]*1e3
let tail_id_ma = (@n.xdut.xm5.nsg13_lv_nmos[ids] + @n.xdut.xm6.nsg13_lv_nmos[ids] + @n.xdut.xm7.nsg13_lv_nmos[ids])*1e3
print tail_margin_v pair_margin_v cascode_margin_v
print tail_vds tail_vdsat pair_vds pair_vdsat cascode_vds cascode_vdsat pair_id_ma tail_id_ma
.endc
.end
