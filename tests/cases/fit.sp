tone amplitude by least squares over windows shorter than the tone's period
* 10 MHz with an offset, a 1 GHz tone with whole periods in the window, and a 1.01 GHz tone alone
V1 a 0 sin(0.1 0.3 10meg 0 0 30)
V2 b 0 sin(0 0.05 1g 0 0 90)
V3 c 0 sin(-0.02 0.004 1.01g 0 0 45)
R1 a b 1k
R3 c 0 1k
.control
tran 5p 173n 133n
linearize v(a) v(b) v(c)
let fit_t = time
let fit_x = v(a)
let fit_f = 10e6
source benches/fit.ngs
echo "if_alone = $&fit_amp"
echo "if_alone_offset = $&fit_off"
let fit_x = v(a) + v(b)
source benches/fit.ngs
echo "if_with_lo = $&fit_amp"
let fit_f = 1e9
source benches/fit.ngs
echo "lo_with_if = $&fit_amp"
let fit_x = v(c)
let fit_f = 1.01e9
source benches/fit.ngs
echo "rf_alone = $&fit_amp"
echo "rf_alone_offset = $&fit_off"
.endc
.end
