elmtx biaskick: recovery of the bias loop from a current kick into its replica resistor
.include ../design/bias.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg

* LOADS
* copies of the divider's bias diode and the driver's reference unit
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
XDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=16u l=0.26u ng=8
XDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=7.5u l=0.3u ng=1

* 5 uA for 5 ns into TRACK
IKICK 0 xbias.track PULSE(0 5u 20n 100p 100p 5n 1)

.control
save v(ibdiv)
tran 20p 150n
meas tran settled avg v(ibdiv) from=10n to=20n
let deviation = abs(v(ibdiv) - settled)
meas tran peak max deviation from=20n to=40n
meas tran residue max deviation from=60n to=150n
let kick_peak_mv = 1000 * peak
let kick_residue_pct = 100 * residue / peak
print kick_peak_mv kick_residue_pct
.endc
.end
