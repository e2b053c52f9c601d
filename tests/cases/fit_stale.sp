second tone fit without its frequency, must fail and not repeat the first fit
V1 a 0 sin(5m 0.3 10meg)
R1 a 0 1k
.control
tran 1n 200n 100n
linearize v(a)
let fit_t = time
let fit_x = v(a)
let fit_f = 10e6
source benches/fit.ngs
unlet fit_f
source benches/fit.ngs
echo "offset = $&fit_off"
echo "amp = $&fit_amp"
.endc
.end
