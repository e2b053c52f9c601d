* rxfe bench ports: supply, bias current, four LO phases, calibration clock and RF port
* Expects the parameters flo (LO), frf (RF tone), prf (available power, dBm) and ton (tone start).

* Channel transients run at reltol 1e-3 and trtol 20, which halves their steps. At typical with the LO at
* 1 GHz, gain and power agreed with reltol 1e-4 within 0.004 dB and 0.01%.
.option reltol=1e-3 trtol=20

.param tlo={min(50p, 0.06/flo)}
.param arf={sqrt(8*50*1e-3*pow(10, prf/10))}

.include benches/supply.inc

* four 25% LO phases from 50 ohm
Vlo0 slo0 0 pulse(0 {vdd} 0 {tlo} {tlo} {0.25/flo-tlo} {1/flo})
Vlo90 slo90 0 pulse(0 {vdd} {0.25/flo} {tlo} {tlo} {0.25/flo-tlo} {1/flo})
Vlo180 slo180 0 pulse(0 {vdd} {0.5/flo} {tlo} {tlo} {0.25/flo-tlo} {1/flo})
Vlo270 slo270 0 pulse(0 {vdd} {0.75/flo} {tlo} {tlo} {0.25/flo-tlo} {1/flo})
Rlo0 slo0 lo0 50
Rlo90 slo90 lo90 50
Rlo180 slo180 lo180 50
Rlo270 slo270 lo270 50

* 40 MHz clock from 50 ohm, rising at 0, 25, 50 ns
Vclk sclk 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
Rclk sclk clk 50

* RF port: the tone starts at ton
Vrf srf 0 sin(0 {arf} {frf} {ton})
Rrf srf rfin 50

xdut rfin lo0 lo90 lo180 lo270 clk ibias d6 d5 d4 d3 d2 d1 d0 done cmp outip outin outqp outqn vdd 0 rxfe
Ccmp cmp 0 5f

* taps that hand parameters to the control section
Vtap_flo tap_flo 0 {flo}
Vtap_frf tap_frf 0 {frf}
