* rxfe channel with two tones from 50 ohm, DAC at 1000000
* Expects the parameters flo, f1 and f2 (tones), prf (available power of each tone, dBm) and ton (tone start).

.include benches/clocks.inc
.include cells/rxfe.spice
.include benches/tones.inc
.include benches/dac_mid.inc
.include benches/trim_mid.inc
