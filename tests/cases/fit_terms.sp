offset, cosine and sine terms of a 40 MHz tone over one IF period, with 1 GHz ripple
* 25 mV + 40 mV sin(wt + 30 deg) = 25 mV + 20 mV cos(wt) + 34.64 mV sin(wt); then the same with -8 mV
V1 a 0 sin(25m 40m 40meg 0 0 30)
V2 b a sin(0 20m 1g 0 0 60)
V3 c 0 sin(-8m 40m 40meg 0 0 30)
R1 b 0 1k
R2 c 0 1k
.control
tran 5p 125n 100n
linearize v(b) v(c)
let fit_t = time
let fit_x = v(b)
let fit_f = 40e6
source benches/fit.ngs
echo "offset = $&fit_off"
echo "cosine = $&fit_cos"
echo "sine = $&fit_sin"
echo "amplitude = $&fit_amp"
let fit_x = v(c)
source benches/fit.ngs
echo "negative_offset = $&fit_off"
.endc
.end
