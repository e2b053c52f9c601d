rxfe offset calibration under a -40 dBm tone at 1.040 GHz with the LO at 1 GHz

.param flo=1e9 frf={flo+40e6} prf=-40 ton=0 trel=30n

.include benches/stimulus.inc
.include benches/logic.inc
.include cells/rxfe.spice
.include benches/trim_mid.inc

.control
save v(outip) v(outin) v(outqp) v(outqn) v(done) v(di5) v(vdd) v(tap_trel) v(tap_flo) v(tap_frf)
save v(xdut.xcmpi.clkbuf) v(xdut.xcmpq.clkbuf) v(xdut.xcmpi.evaluate) v(xdut.xcmpq.evaluate)
* With code models present ngspice drops trtol to 1 unless xtrtol says otherwise, which doubled the steps.
set xtrtol=20
* Done rises near 200 ns, so the late window starts about 150 ns after it, at the receive-ready time that
* the channel is allowed.
tran 20p 375n

* clock stop
* Both comparator clocks must stay high from done on, and their tails off: a dip of clkbuf or a rise of
* evaluate is a runt that the logic or the latch could take.
let half = v(vdd)[0]/2
meas tran tdone when v(done)=half rise=1
let stop_clki = v(xdut.xcmpi.clkbuf)
let stop_clkq = v(xdut.xcmpq.clkbuf)
let stop_evali = v(xdut.xcmpi.evaluate)
let stop_evalq = v(xdut.xcmpq.evaluate)
let stop_vdd = v(vdd)[0]
let stop_from = tdone
source benches/stop.ngs
echo "clock_dip_v = $&stop_dip"
echo "evaluate_rise_v = $&stop_rise"
echo "stop_runt_v = $&stop_runt"

linearize v(outip) v(outin) v(outqp) v(outqn) v(done) v(di5) v(vdd) v(tap_trel) v(tap_flo) v(tap_frf)
let half = v(vdd)[0]/2
meas tran tdone when v(done)=half rise=1
let search = (tdone - v(tap_trel)[0])*1e9

* The first decision sets bit 5 of both codes for trial, so both are 1000000 until di5 rises.
meas tran tfirst when v(di5)=half rise=1

let flo = v(tap_flo)[0]
let fif = v(tap_frf)[0] - flo
let last = length(time) - 1
let step = time[1] - time[0]

* offsets before trim: the IF period before the first decision
let before_last = floor((tfirst - time[0])/step)
let before_first = before_last - floor(1/(fif*step) + 0.5)
let fit_t = time[$&before_first,$&before_last]
let fit_f = fif
let fit_x = v(outip)[$&before_first,$&before_last] - v(outin)[$&before_first,$&before_last]
source benches/fit.ngs
let before = fit_off*1e3
let fit_x = v(outqp)[$&before_first,$&before_last] - v(outqn)[$&before_first,$&before_last]
source benches/fit.ngs
let before_q = fit_off*1e3

* ready point on I, residual offsets over the last IF period
let ready_t = time
let ready_x = v(outip) - v(outin)
let ready_from = tdone
let ready_window = time[$&last] - 1/fif
let ready_f = fif
* residue averaged over one 25 ns clock period
let ready_span = 25n
let ready_tol = 1m
source benches/ready.ngs
let ready = (ready_at - tdone)*1e9
let after = fit_off*1e3
let first = ready_first
unlet fit_t fit_x
let fit_t = time[$&first,$&last]
let fit_x = v(outqp)[$&first,$&last] - v(outqn)[$&first,$&last]
source benches/fit.ngs
let after_q = fit_off*1e3

echo "search_ns = $&search"
echo "offset_before_mv = $&before"
echo "offset_q_before_mv = $&before_q"
echo "ready_ns = $&ready"
echo "offset_mv = $&after"
echo "offset_q_mv = $&after_q"
.endc

.end
