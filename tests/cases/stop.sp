runt on stopped comparator clocks, on records with known answers
* The clocks sit at 1.2 V, and a dip of 0.6 V before stop_from at 50 ns must not count.
V1 a 0 0
R1 a 0 1k
.control
tran 0.1n 100n 0 0.1n
let high = 1.2 + 0*time
let dip = (time gt 70n)*(time lt 72n)
let early = (time gt 20n)*(time lt 22n)
let stop_vdd = 1.2
let stop_from = 50n

* I clock dips deeper, Q tail rises higher
let stop_clki = high - 0.05*dip - 0.6*early
let stop_clkq = high - 0.02*dip
let stop_evali = 0.01*dip + 0.5*early
let stop_evalq = 0.03*dip
source benches/stop.ngs
echo "a_dip_v = $&stop_dip"
echo "a_rise_v = $&stop_rise"
echo "a_runt_v = $&stop_runt"

* the same with I and Q swapped
let stop_clki = high - 0.02*dip
let stop_clkq = high - 0.05*dip - 0.6*early
let stop_evali = 0.03*dip
let stop_evalq = 0.01*dip + 0.5*early
source benches/stop.ngs
echo "b_dip_v = $&stop_dip"
echo "b_rise_v = $&stop_rise"
echo "b_runt_v = $&stop_runt"

* a tail gate that rises more than any clock dips
let stop_clki = high - 0.01*dip
let stop_clkq = high
let stop_evali = 0
let stop_evalq = 0.08*dip
source benches/stop.ngs
echo "c_runt_v = $&stop_runt"

* a dip after an earlier stop_from counts
let stop_evalq = 0*time
let stop_from = 10n
let stop_clki = high - 0.6*early
source benches/stop.ngs
echo "d_runt_v = $&stop_runt"
.endc
.end
