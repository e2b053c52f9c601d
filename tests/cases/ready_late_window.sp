receive-ready point after the start of the late window, must leave no figures
* 20 mV step with tau 80 ns from 200 ns, still 3 mV at the window's start (350 ns) and 0.9 mV at its end
Bx x 0 v=5m + 50m*sin(2*pi*10meg*time) + (time >= 200n ? 20m*exp(-(time - 200n)/80n) : 0)
R1 x 0 1k
.control
tran 10p 450n 0 10p
linearize v(x)
let ready_t = time
let ready_x = v(x)
let ready_from = 200n
let ready_window = 350n
let ready_f = 10e6
let ready_span = 1n
let ready_tol = 1m
source benches/ready.ngs
let offset_mv = fit_off*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
