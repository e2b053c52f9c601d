# Input capacitor too large for one MIM

The first draw of Cin (20 pF, 115.42 um square in the schematic) came out as a 30 um square. Magic's cap_cmim
generator printed "Capacitor width must be <= 30.0" and went on with its own maximum.

Cause: the generator limits w and l to 30 um by default, and the kit's DRC allows at most 5625 um2 (75 um square)
for one MIM device (MIM.g), so no single MIM can hold 13,322 um2.

Fix: `layout/lna.tcl` draws Cin as 2 x 2 parallel units of 57.71 um, with the generator's limit raised to the
kit's 75 um. LVS merges the parallel units and matches the schematic's single Cin, which stays as drawn in
`xschem/lna.sch`. The four units have twice the perimeter of one square, about 0.1 pF more out of 20 pF.
Ccs (51.59 um) and Cg (44.67 um) fit in one unit each.
