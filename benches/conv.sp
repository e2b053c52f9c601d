rxfe conversion gain, supply power and I/Q balance, DACs at 1000000

.param flo=1e9 frf={flo+10e6} prf=-40 ton=0

.include benches/stimulus.inc
.include cells/rxfe.spice
.include benches/trim_mid.inc
.include benches/dac_mid.inc

.control
save v(rfin) v(outip) v(outin) v(outqp) v(outqn) i(vdd) v(vdd) v(tap_flo) v(tap_frf)
save v(xdut.xgmi.drain_p) v(xdut.xgmi.drain_n)

* 30 ns to settle, then 100 ns: whole LO periods at 0.4, 1 and 2 GHz, and one whole IF period, which the
* phase between the outputs needs
tran 20p 130n 30n
meas tran isup avg i(vdd) from=30n to=130n
let pw = -isup*v(vdd)[0]*1e3
echo "power_mw = $&pw"

let port_x = v(rfin)
let port_f = v(tap_frf)[0]
source benches/tone_port.ngs

linearize v(outip) v(outin) v(outqp) v(outqn) v(tap_flo) v(tap_frf) v(xdut.xgmi.drain_p) v(xdut.xgmi.drain_n)
let fit_t = time
let tone_out = v(outip) - v(outin)
let tone_fif = v(tap_frf)[0] - v(tap_flo)[0]
source benches/tone_gain.ngs

* Q output and the balance
let iq_i = v(outip) - v(outin)
let iq_q = v(outqp) - v(outqn)
let iq_f = abs(tone_fif)
let iq_side = (tone_fif gt 0) - (tone_fif lt 0)
source benches/iq.ngs
let gain_q = gain + iq_gain_db
echo "gain_q_db = $&gain_q"
echo "gain_imbalance_db = $&iq_gain_db"
echo "phase_error_deg = $&iq_phase_deg"
echo "image_rejection_db = $&iq_irr_db"

let vdrain = v(xdut.xgmi.drain_p) - v(xdut.xgmi.drain_n)
let swing = (vecmax(vdrain) - vecmin(vdrain))*1e3
echo "drain_swing_mvpp = $&swing"
.endc

.end
