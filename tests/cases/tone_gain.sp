port tone on coarse time points and the IF tone's gain from it
* 4 mV at 2.01 GHz with at most 25 ps between points, where a fit after linearize would read 0.8% low,
* and 80 mV at 10 MHz with an offset, so the gain is 26.0206 dB
Vport port 0 sin(0.1 0.004 2.01g 0 0 30)
Vout out 0 sin(-0.02 0.08 10meg 0 0 60)
Rport port 0 1k
Rout out 0 1k
.control
tran 25p 70n 30n 25p
let port_x = v(port)
let port_f = 2.01e9
source benches/tone_port.ngs
let port_raw_mv = $port_mv
echo "port_raw_mv = $&port_raw_mv"
linearize v(out)
let fit_t = time
let tone_out = v(out)
let tone_fif = 10e6
source benches/tone_gain.ngs
.endc
.end
