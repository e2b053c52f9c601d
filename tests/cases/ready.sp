receive-ready point of a muted tone that returns at 200 ns with decaying offset steps
* common part: 5 mV offset, 50 mV tone at 10 MHz from 200 ns, 10 mV of LO ripple at 1 GHz
* one step of 20 mV (tau 20 ns) and one of -20 mV (tau 30 ns), last out of 1 mV at 59.91 and 89.87 ns; both
* stop at 330 ns, well under 1 mV, so that the late window holds no step
* a large early step (40 mV, tau 5 ns) then a small late one (3 mV, tau 10 ns, from 260 ns): 70.99 ns
* a small early step (3 mV, tau 10 ns) then a large late one (40 mV, tau 5 ns, from 260 ns): 78.44 ns
* the 20 mV step with 40 mV, 1 ns kickback pulses every 25 ns, averaged over 25 ns: the mean of the decay over
* +-12.5 ns is sinh(0.625)/0.625 = 1.0664 times its centre value, so 20 ln(21.328) = 61.20 ns
Bcommon common 0 v=5m + 10m*sin(2*pi*1g*time + 0.3) + (time >= 200n ? 50m*sin(2*pi*10meg*time + 0.7) : 0)
Bpositive positive 0 v=v(common) + (time >= 200n && time < 330n ? 20m*exp(-(time - 200n)/20n) : 0)
Bnegative negative 0 v=v(common) - (time >= 200n && time < 330n ? 20m*exp(-(time - 200n)/30n) : 0)
Blate_small late_small 0 v=v(common) + (time >= 200n ? 40m*exp(-(time - 200n)/5n) : 0) + (time >= 260n ? 3m*exp(-(time - 260n)/10n) : 0)
Blate_large late_large 0 v=v(common) + (time >= 200n ? 3m*exp(-(time - 200n)/10n) : 0) + (time >= 260n ? 40m*exp(-(time - 260n)/5n) : 0)
R0 common 0 1k
Vkick kick 0 pulse(0 40m 3n 10p 10p 1n 25n)
Bkickback kickback 0 v=v(common) + v(kick) + (time >= 200n && time < 330n ? 20m*exp(-(time - 200n)/20n) : 0)
R1 positive 0 1k
R2 negative 0 1k
R3 late_small 0 1k
R4 late_large 0 1k
R5 kickback 0 1k
.control
tran 10p 450n 0 10p
linearize v(positive) v(negative) v(late_small) v(late_large) v(kickback)
let ready_t = time
let ready_from = 200n
let ready_window = 350n
let ready_f = 10e6
let ready_span = 1n
let ready_tol = 1m

let ready_x = v(positive)
source benches/ready.ngs
let positive_ns = (ready_at - ready_from)*1e9
let positive_offset_mv = fit_off*1e3
let positive_amplitude_mv = fit_amp*1e3
echo "positive_ns = $&positive_ns"
echo "positive_offset_mv = $&positive_offset_mv"
echo "positive_amplitude_mv = $&positive_amplitude_mv"

let ready_x = v(negative)
source benches/ready.ngs
let negative_ns = (ready_at - ready_from)*1e9
echo "negative_ns = $&negative_ns"

let ready_x = v(late_small)
source benches/ready.ngs
let late_small_ns = (ready_at - ready_from)*1e9
echo "late_small_ns = $&late_small_ns"

let ready_x = v(late_large)
source benches/ready.ngs
let late_large_ns = (ready_at - ready_from)*1e9
echo "late_large_ns = $&late_large_ns"

let ready_x = v(kickback)
let ready_span = 25n
source benches/ready.ngs
let kickback_ns = (ready_at - ready_from)*1e9
echo "kickback_ns = $&kickback_ns"
.endc
.end
