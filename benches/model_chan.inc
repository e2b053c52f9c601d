* rxfe channel at one tone level, LO at 1 GHz, DAC at 1000000
* Expects the parameter prf (available tone power, dBm).

.param flo=1e9 frf={flo+10e6} ton=0

.include benches/stimulus.inc
.include cells/rxfe.spice
.include benches/dac_mid.inc

.control
save v(rfin) v(outip) v(outin) v(tap_flo) v(tap_frf)

* 30 ns to settle, then 40 whole LO periods
tran 10p 70n 30n
linearize v(rfin) v(outip) v(outin) v(tap_flo) v(tap_frf)

* tone at the port
let fit_t = time
let fit_x = v(rfin)
let fit_f = v(tap_frf)[0]
source benches/fit.ngs
let vin_mv = fit_amp*1e3

* IF at the output
let fit_x = v(outip) - v(outin)
let fit_f = v(tap_frf)[0] - v(tap_flo)[0]
source benches/fit.ngs
let vout_mv = fit_amp*1e3
let offset_mv = fit_off*1e3
let gain = db(vout_mv/vin_mv)

echo "vin_mv = $&vin_mv"
echo "vout_mv = $&vout_mv"
echo "offset_mv = $&offset_mv"
echo "gain_db = $&gain"
.endc
