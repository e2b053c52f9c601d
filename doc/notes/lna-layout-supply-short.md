# vdd and vss shorted in the LNA layout

After the guard rings were moved out (see `lna-layout-guard-ring-implant.md`), LVS reported that the ports vdd
and vss are shorted.

Cause: the layout script takes each device's source to a metal3 rail 1.6 um under its guard ring. With the rings
moved, the PMOS source rails (vdd, which continue to R1 and R2) landed at exactly the height of the NMOS source
rails (vss), and the vdd rail ran through the source rail of M9.

Fix: the PMOS row (MPI, M5, M6) sits 0.825 um lower than the NMOS row, so vdd runs 0.825 um under the NMOS source rails.
LVS matches since.
