larger of two values with one missing must fail
V1 a 0 0
R1 a 0 1k
.control
op
let larger_a = 3
source benches/larger.ngs
echo "larger = $&larger"
.endc
.end
