I/Q balance with no Q record must fail
V1 a 0 0
R1 a 0 1k
.control
tran 0.1n 150n 0 0.1n
linearize v(a)
let fit_t = time
let iq_f = 10e6
let iq_i = cos(2*pi*iq_f*fit_t)
let iq_side = 1
source benches/iq.ngs
echo "irr_db = $&iq_irr_db"
.endc
.end
