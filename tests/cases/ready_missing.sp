receive-ready point of a node that the circuit does not have, must fail
Bx x 0 v=5m + 50m*sin(2*pi*10meg*time)
R1 x 0 1k
.control
tran 10p 450n 0 10p
linearize v(x)
let ready_t = time
let ready_x = v(nowhere)
let ready_from = 200n
let ready_window = 350n
let ready_f = 10e6
let ready_span = 1n
let ready_tol = 1m
source benches/ready.ngs
let ready_ns = (ready_at - ready_from)*1e9
echo "ready_ns = $&ready_ns"
.endc
.end
