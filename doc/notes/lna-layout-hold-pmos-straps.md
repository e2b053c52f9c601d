# Metal2 spacing in the hold inverter PMOS

When the hold inverters were first drawn, KLayout DRC (`signoff run signoff/lna.toml --only drc,lvs`) reported 4
errors of M2.b (metal2 space under 0.21 um) on MHNP and MHPP (w = 0.5 um, l = 4 um), 2.12 um on either side of
each gate's centre.

Cause: the generator's metal2 bar over the gate contact of a single 4 um finger runs across the whole finger pitch,
out over the source and drain strips, and its straps on those strips end 0.15 um under the bar. This is the trap
of `lna-layout-pmos-gate-bar.md` at a longer gate.

Fix: the hold PMOS is generated with `viasrc 50 viadrn 50`, which cuts each strap down to one via and leaves
0.225 um to the bar. The script's metal2 from the rails still lands on the strap. DRC is clean since.
