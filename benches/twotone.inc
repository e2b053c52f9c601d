* rxfe channel with two tones from 50 ohm, DAC at 1000000
* Expects the parameters flo, f1 and f2 (tones), prf (available power of each tone, dBm) and ton (tone start).

.include benches/clocks.inc
.include cells/rxfe.spice
.include benches/dac_mid.inc

.param arf={sqrt(8*50*1e-3*pow(10, prf/10))}

* RF port: both tones start at ton
Vrf1 srf1 0 sin(0 {arf} {f1} {ton})
Vrf2 srf srf1 sin(0 {arf} {f2} {ton})
Rrf srf rfin 50

xdut rfin lo0 lo90 lo180 lo270 clk ibias d6 d5 d4 d3 d2 d1 d0 done cmp outip outin outqp outqn vdd 0 rxfe
Ccmp cmp 0 5f
