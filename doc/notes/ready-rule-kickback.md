# Ready rule never passed with a 1 ns average

Averaged over one LO period (1 ns), the residue of the differential output against the fitted offset and tone
stayed above 1 mV up to the end of every run, even 450 ns after done, long after the tone had come within 1% of
its final size. In the last 100 ns of the chan deck run by hand to 700 ns at typical (schematic) it reached -1.66
and +1.66 mV.

Cause: the comparator keeps clocking after done. Its kickback puts a short spike on the TIA outputs at the clock
edges, and every time at which the 1 ns mean passed 1 mV fell within 1.5 ns after one of those edges. The LO
products, which the 1 ns mean is there to remove, were smaller (0.53 mV at 2.01 GHz, the largest).

Fix: both benches average the residue over one clock period (25 ns), which holds a rising and a falling edge, so
the kickback becomes a constant that the fitted offset takes up. The same run then gives a ready point 239.5 ns
after done. `tests/cases/ready.sp` has a case with 40 mV, 1 ns pulses every 25 ns that fails with a 12.5 ns
or 1 ns average and gives the known ready point with 25 ns.
