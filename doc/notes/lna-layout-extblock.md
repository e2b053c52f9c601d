# rppd resistors missing from the extracted LNA

The first LVS of the drawn LNA reported that the resistor at R1 has no EXTBlock (111/0) and is no device.

Cause: Magic writes an rppd body as its resistor marker (128/0) with pSD and SalBlock, but leaves EXTBlock out of
the GDS, and without it the body is read back as plain poly.

Fix: `layout/extblock.py` adds EXTBlock over every rppd (body and heads, grown by the 0.18 um of Rppd.d) after
Magic has written the GDS. The make rule for `build/layout/lna.gds` runs both steps.
