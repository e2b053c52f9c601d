# Shorted inverter device from integer division in the layout script

DRC flagged one M2.d (metal2 area under 0.144 um2) on the gate contact of MNI, whose metal2 bar should have made
that shape large enough. Probing the GDS showed the bar lower down, across the drain and source straps of MNI.

Cause: MNI is the only device with a whole-number finger width (w = 1). Tcl's `expr {$w / 2}` is then an integer
division and gives 0, so the bar landed at the middle of the finger instead of on the gate contact.

Fix: every halving in `layout/lna.tcl` divides by 2.0, and DRC and LVS pass since.
