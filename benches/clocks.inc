* rxfe bench supply, bias current, four LO phases and the calibration clock
* Expects the parameter flo.

* Channel transients run on the trapezoidal rule at reltol 1e-3 and trtol 20, with steps of at most 20 ps.
* At slow_hot with the LO at 1 GHz the gain was within 0.022 dB of gear with 5 ps steps, in half the CPU.
.option reltol=1e-3 trtol=20 method=trap

.param tlo={min(50p, 0.06/flo)}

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
