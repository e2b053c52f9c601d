DAC nonlinearity with no ramp must fail
V1 a 0 0
R1 a 0 1k
.control
op
let dnl_x = vector(2)
source benches/dnl.ngs
let worst = dnl_worst
echo "worst = $&worst"
.endc
.end
