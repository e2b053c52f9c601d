# Metal4 drops too close beside R5

The same DRC run that found the short replica stubs (`lna-layout-replica-stub-area.md`) gave 1 error of M4.b
(metal4 space under 0.21 um) at (207.5, 96.5) um.

Cause: R5 moved right to make room for the eight-finger PMOS mirror, and the drop from its top head (gcg) came
down at x = 207.4 um. The gate drop of M10 rises at x = 207.625 um and now runs on to the hpg track at 97.7 um,
where it used to stop at enb (96.1 um). The two metal4 wires were 0.025 um apart.

Fix: the metal2 jog on R5's top head turns left, and the gcg drop comes down at x = 205.6 um, 2 um from M10's gate
drop. DRC is clean since.
