runt on stopped comparator clocks read from after the end of the record must fail
V1 a 0 0
R1 a 0 1k
.control
tran 0.1n 100n 0 0.1n
let stop_clki = 1.2 + 0*time
let stop_clkq = 1.2 + 0*time
let stop_evali = 0*time
let stop_evalq = 0*time
let stop_vdd = 1.2
let stop_from = 200n
source benches/stop.ngs
echo "runt_v = $&stop_runt"
.endc
.end
