port tone fit with no port vector must fail
Vout out 0 sin(-0.02 0.08 10meg 0 0 60)
Rout out 0 1k
.control
tran 25p 70n 30n 25p
let port_f = 2.01e9
source benches/tone_port.ngs
let port_raw_mv = $port_mv
echo "port_raw_mv = $&port_raw_mv"
.endc
.end
