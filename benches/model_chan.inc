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

* tone at the port and at the output
let fit_t = time
let tone_port = v(rfin)
let tone_out = v(outip) - v(outin)
let tone_frf = v(tap_frf)[0]
let tone_fif = v(tap_frf)[0] - v(tap_flo)[0]
source benches/tone_gain.ngs
.endc
