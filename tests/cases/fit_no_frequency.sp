tone fit without its frequency, must fail
V1 a 0 sin(5m 0.3 10meg)
R1 a 0 1k
.control
tran 1n 200n 100n
linearize v(a)
let fit_t = time
let fit_x = v(a)
source benches/fit.ngs
echo "offset = $&fit_off"
echo "amp = $&fit_amp"
.endc
.end
