rxfe IIP2 trim: the gate bias lines of one mixer at each code

.include benches/supply.inc
.param code_i=0 code_q=0
.include benches/trim.inc

xbias ibias ib_lna ib_gmi ib_gmq ib_tiai ib_tiaq ib_daci ib_dacq ib_trimi ib_trimq vdd 0 bias
xtrim bp bn ti5 ti4 ti3 ti2 ti1 ti0 ib_trimi vdd 0 gtrim

* the other outputs of the bias block, parked
Rlna ib_lna 0 10k
Rgmi ib_gmi 0 10k
Rgmq ib_gmq 0 10k
Rtiai vdd ib_tiai 10k
Rtiaq vdd ib_tiaq 10k
Rdaci vdd ib_daci 10k
Rdacq vdd ib_dacq 10k
Rtrimq vdd ib_trimq 10k

.control
let levels = vector(64)
let differences = vector(64)
let index = 0
while index lt 64
  let code = index - 32
  alterparam code_i = $&code
  reset
  op
  let differences[index] = v(bp) - v(bn)
  let levels[index] = (v(bp) + v(bn))/2
  let index = index + 1
end

let dnl_x = differences
source benches/dnl.ngs
let lsb = dnl_lsb*1e3
let middle = differences[32]*1e3
let bias = levels[32]/v(vdd)
echo "trim_lsb_mv = $&lsb"
echo "trim_dnl_lsb = $&dnl_worst"
echo "trim_middle_mv = $&middle"
echo "bias_share = $&bias"
.endc

.end
