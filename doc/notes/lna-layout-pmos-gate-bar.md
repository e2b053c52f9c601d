# Metal2 spacing inside the generated PMOS mirror

KLayout DRC reported 6 errors of M2.b (space under 0.21 um) at the top of the PMOS mirror devices M5 and M6
(w = 10 um a finger, l = 0.5 um, two fingers with `conn_gates 1`).

Cause: at l = 0.5 um the generator's own metal2 straps on source and drain run up to 0.15 um from the metal2 bar
that it draws across the gate contacts. The l = 0.13 um devices leave 0.21 um there and are clean.

Fix: the mirror is generated with `viasrc 90 viadrn 90`, which shortens the straps to 90% of the finger and
clears the bar. The source and drain are taken down from the middle of the fingers, so nothing else changes.
