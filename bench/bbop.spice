bbop: baseband operating point at the highest code, two DACs and the core into the mixer quads

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=10u l=2u ng=5
XLDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=10u l=2u ng=5

* CLOCK
* Low at the operating point, then one edge that loads the code
VCK ck0 0 PWL(0 0 5n 0 5.05n {vdd})
RCK ck0 ck 50

* CODES
* Both paths at 15, so the plus diodes carry the highest current and the minus diodes the lowest
VD d0 0 {vdd}
RDI3 d0 di3 50
RDI2 d0 di2 50
RDI1 d0 di1 50
RDI0 d0 di0 50
RDQ3 d0 dq3 50
RDQ2 d0 dq2 50
RDQ1 d0 dq1 50
RDQ0 d0 dq0 50

* TOP GAIN SETTING
VMW mw 0 {vdd}
RMW2 mw mw2 1k
RMW1 mw mw1 1k
RMW0 mw mw0 1k

* DEVICES UNDER TEST
* Zero-volt sources read the current into each I diode.
XDACI vdd 0 ck di3 di2 di1 di0 vbp dip din dac4
XDACQ vdd 0 ck dq3 dq2 dq1 dq0 vbp iqp iqn dac4
VSDP dip iip 0
VSDN din iin 0
XCORE vdd 0 iip iin iqp iqn oip oin oqp oqn mw2 mw1 mw0 bbcore
XWIIP iip 0 cparasitic c=15f
XWIIN iin 0 cparasitic c=15f
XWIQP iqp 0 cparasitic c=15f
XWIQN iqn 0 cparasitic c=15f

* MIXER LOAD
* The quads sit on the transconductor drains with the LO at rest, at the top load setting.
VSIP qip oip 0
XWOIP qip 0 cparasitic c=15f
XWOIN oin 0 cparasitic c=15f
XWOQP oqp 0 cparasitic c=15f
XWOQN oqn 0 cparasitic c=15f
VLO lo 0 {vdd}
RLOIP lo loip 50
RLOIN lo loin 50
RLOQP lo loqp 50
RLOQN lo loqn 50
VRL rl 0 0
RRL1 rl rl1 1k
RRL0 rl rl0 1k
XMIX vdd 0 qip oin oqp oqn loip loin loqp loqn rl1 rl0 vdd 0 0 0 0 0 mop mon mixer

.control
save i(vsdp) i(vsdn) i(vsip) v(oip) v(iip) v(iin)
save @n.xcore.xip.xmd.nsg13_lv_nmos[vdss] @n.xcore.xin.xmd.nsg13_lv_nmos[vdss]
save @n.xcore.xip.xmo7.nsg13_lv_nmos[vdss] @n.xcore.xip.xmo7.nsg13_lv_nmos[vds]
save @n.xdaci.xu3a.nsg13_lv_pmos[vdss] @n.xdaci.xu3a.nsg13_lv_pmos[vds]
save v(xdaci.s3)
tran 10n 400n

* SETTLED LEVELS
meas tran diode_plus_a avg i(vsdp) from=350n to=400n
meas tran diode_minus_a avg i(vsdn) from=350n to=400n
meas tran output_plus_a avg i(vsip) from=350n to=400n
meas tran quad_source_v avg v(oip) from=350n to=400n
meas tran diode_plus_v avg v(iip) from=350n to=400n
meas tran diode_minus_v avg v(iin) from=350n to=400n
meas tran vdsat_diode_minus avg @n.xcore.xin.xmd.nsg13_lv_nmos[vdss] from=350n to=400n
meas tran vdsat_unit avg @n.xcore.xip.xmo7.nsg13_lv_nmos[vdss] from=350n to=400n
meas tran vds_unit avg @n.xcore.xip.xmo7.nsg13_lv_nmos[vds] from=350n to=400n
meas tran vdsat_dac avg @n.xdaci.xu3a.nsg13_lv_pmos[vdss] from=350n to=400n
meas tran vds_dac avg @n.xdaci.xu3a.nsg13_lv_pmos[vds] from=350n to=400n
meas tran source_bit3_v avg v(xdaci.s3) from=350n to=400n

* FIGURES
* vdss is the saturation voltage, so vdsat_diode_minus is the diode's overdrive at the lowest current
let diode_plus_ua = 1e6 * diode_plus_a
let diode_minus_ua = 1e6 * diode_minus_a
let output_plus_ma = 1e3 * output_plus_a
let unit_margin_v = vds_unit - vdsat_unit
let dac_margin_v = abs(vds_dac) - abs(vdsat_dac)
let switch_drop_v = source_bit3_v - diode_plus_v
print diode_plus_ua diode_minus_ua output_plus_ma quad_source_v
print diode_plus_v diode_minus_v vdsat_diode_minus vdsat_unit unit_margin_v dac_margin_v switch_drop_v
.endc

.end
