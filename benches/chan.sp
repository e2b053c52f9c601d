rxfe channel: offset search under a -40 dBm tone at 1.010 GHz with the LO at 1 GHz, then reception

.param flo=1e9 frf=1.01e9 prf=-40 ton=0 trel=30n

.include benches/stimulus.inc
.include benches/logic.inc
.include cells/rxfe.spice
.include benches/trim_mid.inc

.control
* With code models present ngspice drops trtol to 1 unless xtrtol says otherwise, which doubled the steps.
set xtrtol=20

* muted tone
* Reset is held through a short run, so done stays low and both codes stay at 1000000: the tone is read
* where no code moves, over the last IF period.
alterparam trel=1
reset
save v(outip) v(outin) v(outqp) v(outqn) v(done) v(vdd) v(tap_flo) v(tap_frf)
tran 20p 130n
linearize v(outip) v(outin) v(outqp) v(outqn) v(done) v(vdd) v(tap_flo) v(tap_frf)
let fif = v(tap_frf)[0] - v(tap_flo)[0]
let last = length(time) - 1
let step = time[1] - time[0]
let mute_first = last - floor(1/(fif*step) + 0.5)
let fit_t = time[$&mute_first,$&last]
let fit_f = fif
let fit_x = v(outip)[$&mute_first,$&last] - v(outin)[$&mute_first,$&last]
source benches/fit.ngs
let muted_i = fit_amp
let fit_x = v(outqp)[$&mute_first,$&last] - v(outqn)[$&mute_first,$&last]
source benches/fit.ngs
let muted_q = fit_amp
if vecmax(v(done)) ge v(vdd)[0]/2
  echo "done rose in the muted run"
  unlet muted_i muted_q
end
set muted_i = "$&muted_i"
set muted_q = "$&muted_q"

* search and reception
alterparam trel=30e-9
reset
save v(rfin) v(outip) v(outin) v(outqp) v(outqn) v(done) v(vdd) v(tap_trel) v(tap_flo) v(tap_frf)
* Done rises near 200 ns, so the late window starts about 150 ns after it, at the receive-ready time that
* the channel is allowed.
tran 20p 450n
linearize v(rfin) v(outip) v(outin) v(outqp) v(outqn) v(done) v(vdd) v(tap_trel) v(tap_flo) v(tap_frf)
let half = v(vdd)[0]/2
meas tran tdone when v(done)=half rise=1
let search = (tdone - v(tap_trel)[0])*1e9
echo "search_ns = $&search"

let flo = v(tap_flo)[0]
let fif = v(tap_frf)[0] - flo
let last = length(time) - 1

* ready points of Q and I, and the late window over the last IF period
let ready_t = time
let ready_from = tdone
let ready_window = time[$&last] - 1/fif
let ready_f = fif
let ready_span = 25n
let ready_tol = 1m
let ready_x = v(outqp) - v(outqn)
source benches/ready.ngs
let ready_q = ready_at
let offset_q = fit_off*1e3
let received_q = fit_amp
let ready_x = v(outip) - v(outin)
source benches/ready.ngs
let ready_i = ready_at
let offset = fit_off*1e3
let received_i = fit_amp
let larger_a = ready_i
let larger_b = ready_q
source benches/larger.ngs
let ready = (larger - tdone)*1e9
echo "ready_ns = $&ready"
echo "offset_mv = $&offset"
echo "offset_q_mv = $&offset_q"

* received tone against the port
unlet fit_t fit_x
let first = ready_first
let fit_t = time[$&first,$&last]
let fit_x = v(rfin)[$&first,$&last]
let fit_f = v(tap_frf)[0]
source benches/fit.ngs
let gain = db(received_i/fit_amp)
let gain_q = db(received_q/fit_amp)
echo "gain_db = $&gain"
echo "gain_q_db = $&gain_q"

* mute depth, worse of I and Q
let mute_i = db($muted_i/received_i)
let mute_q = db($muted_q/received_q)
let larger_a = mute_i
let larger_b = mute_q
source benches/larger.ngs
let mute = larger
echo "mute_i_db = $&mute_i"
echo "mute_q_db = $&mute_q"
echo "mute_db = $&mute"
.endc

.end
