* rxfe channel with two tones from 50 ohm
* Expects the parameters flo, f1 and f2 (tones), prf (available power of each tone, dBm) and ton (tone start),
* and the clocks, the channel's subcircuit and the drive of its code pins from the including deck.

.param arf={sqrt(8*50*1e-3*pow(10, prf/10))}

* RF port: both tones start at ton
Vrf1 srf1 0 sin(0 {arf} {f1} {ton})
Vrf2 srf srf1 sin(0 {arf} {f2} {ton})
Rrf srf rfin 50

xdut rfin lo0 lo90 lo180 lo270 clk ibias di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 done
+ cmpi cmpq ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 outip outin outqp outqn vdd 0 rxfe
Ccmpi cmpi 0 5f
Ccmpq cmpq 0 5f
