# Replica drain stubs under the metal3 area rule

The first DRC run on the array with the larger replicas (M3 and M4 at four fingers, M7 at eight) gave 2 errors of
M3.d (metal3 area under 0.144 um2) on the drain stubs of M4 and M3 in the top row (`signoff run
signoff/lna.toml --only drc,lvs`).

Cause: in the top row the exit column rises straight from the drain via, so the metal3 stub on the outp slot was
only the 0.6 um that the script drew around that via, 0.12 um2.

Fix: every replica stub now runs 0.4 um beyond its via and its column on both sides, so it is at least 0.8 um long
(0.16 um2), like the CG stubs. DRC is clean since.
