DAC step and nonlinearity on code ramps with known answers
V1 a 0 0
R1 a 0 1k
.control
op
* ideal ramp of 2 mV a code over 64 codes
let ramp = (vector(64) - 32)*2m
let dnl_x = ramp
source benches/dnl.ngs
let ideal = dnl_lsb*1e3
echo "ideal_lsb_mv = $&ideal"
echo "ideal_dnl = $&dnl_worst"

* a stuck step early and a doubled one late, then the other way round: both read one step
let stuck = ramp
let stuck[5] = stuck[4]
let dnl_x = stuck
source benches/dnl.ngs
echo "stuck_early_dnl = $&dnl_worst"
let late = ramp
let late[60] = late[59] + 4m
let late[61] = late[59] + 4m
let dnl_x = late
source benches/dnl.ngs
echo "stuck_late_dnl = $&dnl_worst"

* a step of half a code at the mid code, and a falling ramp, which reads a negative step
let half = ramp
let half[32] = half[31] + 1m
let dnl_x = half
source benches/dnl.ngs
echo "half_dnl = $&dnl_worst"
let dnl_x = -ramp
source benches/dnl.ngs
let falling = dnl_lsb*1e3
echo "falling_lsb_mv = $&falling"
echo "falling_dnl = $&dnl_worst"
.endc
.end
