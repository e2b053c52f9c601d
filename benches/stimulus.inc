* rxfe bench ports: supply, bias current, four LO phases, calibration clock and RF port
* Expects the parameters flo (LO), frf (RF tone), prf (available power, dBm) and ton (tone start).

.include benches/clocks.inc

.param arf={sqrt(8*50*1e-3*pow(10, prf/10))}

* RF port: the tone starts at ton
Vrf srf 0 sin(0 {arf} {frf} {ton})
Rrf srf rfin 50

xdut rfin lo0 lo90 lo180 lo270 clk ibias d6 d5 d4 d3 d2 d1 d0 done cmp outip outin outqp outqn vdd 0 rxfe
Ccmp cmp 0 5f

* taps that hand parameters to the control section
Vtap_flo tap_flo 0 {flo}
Vtap_frf tap_frf 0 {frf}
