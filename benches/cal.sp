rxfe offset calibration under a -40 dBm tone at 1.040 GHz with the LO at 1 GHz

.param flo=1e9 frf={flo+40e6} prf=-40 ton=0 trel=30n

.include benches/stimulus.inc
.include benches/logic.inc
.include cells/rxfe.spice

.control
save v(outip) v(outin) v(done) v(d5) v(vdd) v(tap_trel) v(tap_flo) v(tap_frf)
* With code models present ngspice drops trtol to 1 unless xtrtol says otherwise, which doubled the steps.
set xtrtol=20
* Done rises near 200 ns, so the late window starts about 150 ns after it, at the receive-ready time that
* the channel is allowed.
tran 20p 375n
linearize v(outip) v(outin) v(done) v(d5) v(vdd) v(tap_trel) v(tap_flo) v(tap_frf)
let half = v(vdd)[0]/2
meas tran tdone when v(done)=half rise=1
let search = (tdone - v(tap_trel)[0])*1e9

* The first decision sets d5 for trial, so the code is 1000000 until d5 rises.
meas tran tfirst when v(d5)=half rise=1

let flo = v(tap_flo)[0]
let fif = v(tap_frf)[0] - flo
let last = length(time) - 1
let step = time[1] - time[0]

* offset before trim: the IF period before the first decision
let before_last = floor((tfirst - time[0])/step)
let before_first = before_last - floor(1/(fif*step) + 0.5)
let fit_t = time[$&before_first,$&before_last]
let fit_x = v(outip)[$&before_first,$&before_last] - v(outin)[$&before_first,$&before_last]
let fit_f = fif
source benches/fit.ngs
let before = fit_off*1e3

* ready point, and the residual offset over the last IF period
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
let after = fit_off*1e3

echo "search_ns = $&search"
echo "offset_before_mv = $&before"
echo "ready_ns = $&ready"
echo "offset_mv = $&after"
.endc

.end
