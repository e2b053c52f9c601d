# Guard rings too close to the gate end in the LNA layout

The first KLayout DRC run on the drawn LNA gave 23 errors of pSD.j (pSD space to an NFET gate under 0.30 um) on
M8, M9, MNI, M10 and M11, and 5 of pSD.i (pSD enclosure of a PFET gate under 0.30 um) on MPI, M5 and M6. Every
error sat at the bottom end of the gates.

Cause: these devices come from Magic's generator with a guard ring and a gate contact on top only (`topc 1 botc
0`), so that the source and drain straps can leave downwards. Without the bottom contact the generator pulls the
ring in to its diffusion spacing, which left 0.04 um between the ring's implant and the end of the gate poly.

Fix: `set_y_to_guard 0.6` for every guarded device in `layout/lna.tcl`, which moves the ring 0.38 um further out
at both ends. DRC is clean since (`signoff run signoff/lna.toml --only drc`).
