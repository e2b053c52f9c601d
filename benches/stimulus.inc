* rxfe bench ports: supply, bias current, four LO phases, calibration clock and RF port
* Expects the parameters flo (LO), frf (RF tone), prf (available power, dBm) and ton (tone start).

.include benches/clocks.inc

.param arf={sqrt(8*50*1e-3*pow(10, prf/10))}

* RF port: the tone starts at ton
Vrf srf 0 sin(0 {arf} {frf} {ton})
Rrf srf rfin 50

xdut rfin lo0 lo90 lo180 lo270 clk ibias di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 done
+ cmpi cmpq ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 outip outin outqp outqn vdd 0 rxfe
Ccmpi cmpi 0 5f
Ccmpq cmpq 0 5f

* taps that hand parameters to the control section
Vtap_flo tap_flo 0 {flo}
Vtap_frf tap_frf 0 {frf}
