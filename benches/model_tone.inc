* rxfe model with one tone from 50 ohm, LO at 1 GHz
* Expects the parameters prf (available power, dBm) and the model's own.

.param flo=1e9 frf={flo+10e6}
.param emf={sqrt(8*50*1e-3*pow(10, prf/10))}

Vlo lo 0 sin(0 1 {flo} 0 0 90)
Vrf srf 0 sin(0 {emf} {frf})
Rrf srf rf 50
Nchan rf lo outp outn rxfe_model
.model rxfe_model rxfe rin={rin} gain={gain} c3={c3} c5={c5} fpole={fpole} offset={offset}
Rloadp outp 0 1meg
Rloadn outn 0 1meg
Vtap_frf tap_frf 0 {frf}
Vtap_flo tap_flo 0 {flo}

.control
* 30 ns to settle, then one whole IF period
tran 10p 130n 30n 10p
let port_x = v(rf)
let port_f = v(tap_frf)[0]
source benches/tone_port.ngs

linearize v(outp) v(outn) v(tap_frf) v(tap_flo)
let fit_t = time
let tone_out = v(outp) - v(outn)
let tone_fif = v(tap_frf)[0] - v(tap_flo)[0]
source benches/tone_gain.ngs
.endc
