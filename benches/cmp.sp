rxfe comparator decision on 0.5 mV or less past its own offset, with mismatch

* The comparator sees a staircase from -8 mV in 0.5 mV steps on an 80 MHz clock. It flips once, in the
* period when the input first passes its offset, so that decision is made on 0.5 mV or less. Its latch
* starts from the operating point, so the flip is looked for only after the first decision, which sets it low.

.include benches/supply.inc

Vclk sclk 0 pulse(0 {vdd} 0 100p 100p 6.15n 12.5n)
Rclk sclk clk 50
Bstair stair 0 v=-8m + 0.5m*floor((time + 11.5n)/12.5n)
Vcm cm 0 {vdd/2}
Rinp cm inp 200
Rinn cm inn 200
Binp inp 0 i=-v(stair)/400
Binn inn 0 i=v(stair)/400
xcmp inp inn clk 0 out vdd 0 cmp
Cout out 0 5f

* The trapezoidal rule with steps of at most 50 ps reads the decision within 10 ps of gear at 10 ps, in a third
* of the time.
.option method=trap

.control
save v(out) v(clk) v(vdd)
tran 50p 420n
let half = v(vdd)[0]/2
meas tran tflip when v(out)=half rise=1 from=12.5n
meas tran tstart when v(clk)=half fall=last from=0 to=tflip
let resolve = (tflip - tstart)*1e9
echo "resolve_ns = $&resolve"
.endc

.end
