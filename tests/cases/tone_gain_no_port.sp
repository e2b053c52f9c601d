IF tone gain with no port fit before it must fail
Vout out 0 sin(-0.02 0.08 10meg 0 0 60)
Rout out 0 1k
.control
tran 25p 70n 30n 25p
linearize v(out)
let fit_t = time
let tone_out = v(out)
let tone_fif = 10e6
source benches/tone_gain.ngs
.endc
.end
