larger of two values where the second comes from a let that fails must fail, not reuse the last one
V1 a 0 0
R1 a 0 1k
.control
op
let larger_a = 3
let larger_b = 5
source benches/larger.ngs
let larger_a = 4
let larger_b = no_such_vector
source benches/larger.ngs
echo "larger = $&larger"
.endc
.end
