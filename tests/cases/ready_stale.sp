second receive-ready point without its input, must fail and not repeat the first one
Bx x 0 v=5m + 50m*sin(2*pi*10meg*time) + (time >= 200n ? 20m*exp(-(time - 200n)/20n) : 0)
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
unlet ready_x
source benches/ready.ngs
let ready_ns = (ready_at - ready_from)*1e9
let offset_mv = fit_off*1e3
echo "ready_ns = $&ready_ns"
echo "offset_mv = $&offset_mv"
.endc
.end
