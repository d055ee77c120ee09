* drvcw: driver CW output power and compression, fed from the mixer output network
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
* Each side is the mixer's Norton form: its load (rppd and cap_cmim) to VDD and the quad current,
* 1.6 mA standing plus an antiphase 2.4 GHz line.
XRLP vmix mop 0 rppd w=4u l=2.58u b=0
XRLN vmix mon 0 rppd w=4u l=2.58u b=0
XCLP vmix mop cap_cmim w=14.6u l=14.6u
XCLN vmix mon cap_cmim w=14.6u l=14.6u
ISP mop 0 dc 1.6m ac 1 sin(1.6m {drive} 2.4g 0 0 0)
ISN mon 0 dc 1.6m ac 1 180 sin(1.6m {drive} 2.4g 0 0 180)

* DRIVER AND LOAD
Xdut vdrv 0 mop mon ibdrv dt1 dt0 vdrv rfp rfn driver
Xbalun rfp rfn out balun
RLOAD out 0 100

.control
save v(mop) v(mon) v(out) v(rfp) v(rfn) i(VDRV)

* SOURCE CALIBRATION
* The driver's input loads the mixer network, so the line current that gives each amplitude
* at MOP-MON is taken from a small-signal run.
ac lin 1 2.4g 2.4g
let transfer = mag(v(mop)-v(mon))
let per_volt = 1/transfer
set per_volt = "$&per_volt"

* BAND RESPONSE
* Small-signal gain from MOP-MON to the load over the 2.4 GHz band (2405 to 2480 MHz), and the
* peak of the drain tank.
ac lin 161 2.0g 2.8g
let band_gain = db(v(out)/(v(mop)-v(mon)))
let tank_gain = db((v(rfp)-v(rfn))/(v(mop)-v(mon)))
meas ac gain_db_2405 find band_gain at=2.405g
meas ac gain_db_2440 find band_gain at=2.44g
meas ac gain_db_2480 find band_gain at=2.48g
meas ac tank_peak_hz max_at tank_gain from=2.0g to=2.8g
meas ac out_peak_hz max_at band_gain from=2.0g to=2.8g
let band_tilt_db = gain_db_2480 - gain_db_2405
let tank_peak_ghz = tank_peak_hz / 1e9
let out_peak_ghz = out_peak_hz / 1e9
print gain_db_2405 gain_db_2440 gain_db_2480 band_tilt_db tank_peak_ghz out_peak_ghz

* CW SWEEP
* 25 ns is 60 periods of 2.4 GHz, after 10 ns of settling.
foreach amplitude 050 100 150 200
  let drive_now = $amplitude*1e-3*$per_volt
  alterparam drive = $&drive_now
  reset
  tran 5p 35n 10n 5p
  linearize v(mop) v(mon) v(out) v(rfp) i(VDRV)
  let phase = 2*pi*2.4e9*time
  let vin = v(mop)-v(mon)
  let vin_amplitude = 2*sqrt(mean(vin*cos(phase))^2 + mean(vin*sin(phase))^2)
  let out_amplitude = 2*sqrt(mean(v(out)*cos(phase))^2 + mean(v(out)*sin(phase))^2)
  let pout_dbm_a$amplitude = 10*log10(out_amplitude^2/200/1e-3)
  let vin_a$amplitude = vin_amplitude
  let rfp_min_a$amplitude = vecmin(v(rfp))
  let idrv_ma_a$amplitude = -mean(i(VDRV))*1e3
  print pout_dbm_a$amplitude vin_a$amplitude rfp_min_a$amplitude idrv_ma_a$amplitude
  let gain_db = 20*log10(out_amplitude/vin_amplitude)
  set gain_db_a$amplitude = "$&gain_db"
end

* COMPRESSION
* Gain drop against the 0.05 V run.
let compression_db_a150 = $gain_db_a050 - $gain_db_a150
let compression_db_a200 = $gain_db_a050 - $gain_db_a200
print compression_db_a150 compression_db_a200
.endc
.end
