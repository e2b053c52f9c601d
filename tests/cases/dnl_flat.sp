DAC step of a flat output must fail
V1 a 0 0
R1 a 0 1k
.control
op
let dnl_x = vector(16)*0
source benches/dnl.ngs
let lsb = dnl_lsb
echo "lsb = $&lsb"
.endc
.end
