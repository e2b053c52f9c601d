larger of two values in both orders
V1 a 0 0
R1 a 0 1k
.control
op
let larger_a = 3
let larger_b = 5
source benches/larger.ngs
echo "ab_up = $&larger"
let larger_a = 5
let larger_b = 3
source benches/larger.ngs
echo "ab_down = $&larger"
let larger_a = -48.4
let larger_b = -46.8
source benches/larger.ngs
echo "negative_up = $&larger"
let larger_a = -46.8
let larger_b = -48.4
source benches/larger.ngs
echo "negative_down = $&larger"
.endc
.end
