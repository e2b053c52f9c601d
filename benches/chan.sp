rxfe channel: offset search under a -40 dBm tone at 1.010 GHz with the LO at 1 GHz, then reception

.param flo=1e9 frf=1.01e9 prf=-40 ton=0 trel=30n

.include benches/stimulus.inc
.include benches/logic.inc
.include cells/rxfe.spice

.control
save v(rfin) v(outip) v(outin) v(outqp) v(outqn) v(done) v(vdd) v(tap_trel) v(tap_flo) v(tap_frf)
* With code models present ngspice drops trtol to 1 unless xtrtol says otherwise, which doubled the steps.
set xtrtol=20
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
let step = time[1] - time[0]

* ready point, and the late window over the last IF period
let ready_t = time
let ready_x = v(outip) - v(outin)
let ready_from = tdone
let ready_window = time[$&last] - 1/fif
let ready_f = fif
* The comparator keeps clocking after done and kicks back into the output at every clock edge (up to 1.7 mV
* in a 1 ns mean at typical), so the residue is averaged over one 25 ns clock period, which holds both edges.
let ready_span = 25n
let ready_tol = 1m
source benches/ready.ngs
let ready = (ready_at - tdone)*1e9
echo "ready_ns = $&ready"

* residual offset and received tone
let offset = fit_off*1e3
let vout = fit_amp
echo "offset_mv = $&offset"

* A let that fails keeps the old vector, so the inputs are cleared before the window's index is used.
unlet fit_t fit_x
let first = ready_first
let fit_t = time[$&first,$&last]
let fit_x = v(rfin)[$&first,$&last]
let fit_f = v(tap_frf)[0]
source benches/fit.ngs
let gain = db(vout/fit_amp)
echo "gain_db = $&gain"

* mute depth, the IF period before done against the late window
* It is read on Q, because the DAC steps of the search disturb the I output.
let fit_x = v(outqp)[$&first,$&last] - v(outqn)[$&first,$&last]
let fit_f = fif
source benches/fit.ngs
let received = fit_amp
let mute_last = floor((tdone - time[0])/step)
let mute_first = mute_last - floor(1/(fif*step) + 0.5)
let fit_t = time[$&mute_first,$&mute_last]
let fit_x = v(outqp)[$&mute_first,$&mute_last] - v(outqn)[$&mute_first,$&mute_last]
source benches/fit.ngs
let mute = db(fit_amp/received)
echo "mute_db = $&mute"
.endc

.end
