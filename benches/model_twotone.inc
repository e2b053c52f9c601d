* rxfe model with two tones at 1005 and 1006 MHz from 50 ohm, LO at 1 GHz
* Expects the parameters prf (available power of each tone, dBm) and the model's own.

.param flo=1e9 f1=1.005e9 f2=1.006e9
.param emf={sqrt(8*50*1e-3*pow(10, prf/10))}

Vlo lo 0 sin(0 1 {flo} 0 0 90)
Vrf1 srf1 0 sin(0 {emf} {f1})
Vrf2 srf srf1 sin(0 {emf} {f2})
Rrf srf rf 50
Nchan rf lo outp outn rxfe_model
.model rxfe_model rxfe rin={rin} gain={gain} c3={c3} c5={c5} fpole={fpole} offset={offset}
Rloadp outp 0 1meg
Rloadn outn 0 1meg
Vtap_flo tap_flo 0 {flo}
Vtap_f1 tap_f1 0 {f1}
Vtap_f2 tap_f2 0 {f2}

* The products sit 80 to 90 dB under the tones. At the default reltol the step control alone leaves a floor
* near -100 dBc, so this record runs at reltol 1e-8 with 5 ps steps.
.option reltol=1e-8 abstol=1e-18 vntol=1e-12

.control
* 100 ns to settle, then 2 us, which holds whole periods of every tone and product
tran 5p 2.1u 100n 5p
linearize v(outp) v(outn) v(tap_flo) v(tap_f1) v(tap_f2)
let if1 = v(tap_f1)[0] - v(tap_flo)[0]
let if2 = v(tap_f2)[0] - v(tap_flo)[0]

* The grid holds both ends of the record. The fit takes exactly 2 us, without the last point, or the tones'
* leakage into the other lines (about 1e-5 of a tone at 20 ps) would sit at the products' level.
let fit_last = length(time) - 2
let fit_t = time[0,$&fit_last]
let fit_x = v(outp)[0,$&fit_last] - v(outn)[0,$&fit_last]

let fit_f = if1
source benches/fit.ngs
let tone_low_mv = fit_amp*1e3
let fit_f = if2
source benches/fit.ngs
let tone_high_mv = fit_amp*1e3
let fit_f = 2*if1 - if2
source benches/fit.ngs
let product_low_mv = fit_amp*1e3
let fit_f = 2*if2 - if1
source benches/fit.ngs
let product_high_mv = fit_amp*1e3

echo "tone_low_mv = $&tone_low_mv"
echo "tone_high_mv = $&tone_high_mv"
echo "product_low_mv = $&product_low_mv"
echo "product_high_mv = $&product_high_mv"

* line spectrum for the datasheet, every multiple of the tone spacing up to 12 MHz
let spacing = if2 - if1
let order = 1
while order <= 12
  let fit_f = order*spacing
  source benches/fit.ngs
  let line_hz = fit_f
  let line_mv = fit_amp*1e3
  echo "spectrum $&line_hz $&line_mv"
  let order = order + 1
end
.endc
