# LNA noise figure at the ss_hot_bcs crossing

At ss, 1.08 V, 105 C with bcs resistors and capacitors, the lna bench gave a noise figure of 5.02 dB on the
extracted LNA (`make crossings` on 887b1d0, see `doc/crossings.md`), against the specification's 5.0 dB. The
locked corners passed, with 4.41 dB at slow_hot. On 296715f, `signoff sim runs/crossings.toml lna --corner
ss_hot_bcs -j 1` read 5.018 dB extracted, and 4.911 dB with `--schematic`. The highest point is at 0.4 GHz, and
the curve falls to 4.66 dB at 1.2 GHz.

## Cause

The table gives each group's noise at the LNA output against that of the 50 ohm source, from `.noise` at one
frequency with the per-device contributions printed. The deck was the one that `signoff sim runs/crossings.toml
lna --corner ss_hot_bcs --schematic -j 1` wrote, run with `ngspice -b` (schematic LNA).

| noise source | 0.4 GHz | 1.2 GHz |
|---|---|---|
| R1 (CG load) | 0.531 | 0.495 |
| Rb, four units | 0.442 | 0.378 |
| CS device M2 | 0.408 | 0.408 |
| CG device M1 | 0.382 | 0.363 |
| R3, with M3 and the bias block's LNA output behind it | 0.156 | 0.045 |
| R2 (CS load) | 0.096 | 0.099 |
| R5, with M4 to M7 and R4 behind it | 0.056 | 0.005 |
| all, F - 1 | 2.098 | 1.820 |

R3's noise current flows into the CS gate, where the reactance of Ccs (about 100 ohm at 0.4 GHz) turns it into
a gate voltage that only the CS device sees, so the cancellation can't remove it. R5 and its bias chain matter
less, because Cg shunts them at the CG gate. The coupling capacitors also cost noise figure at the low band edge
on their own. Cin (20 pF, 20 ohm at 0.4 GHz) sits in series with the source, and Ccs forms a divider with the CS
gate. A larger Cin or Ccs lowers the noise figure at 0.4 GHz by more than R3 does.

Each change trades against the receive-ready time (`doc/notes/receive-ready-time.md`). After done, the CS gate
charges Ccs through R3 and the CG gate charges Cg through R5, each from a 200 uA bias chain. As the CG current
comes up, the input node x rises by about 0.16 V at slow_cold, and Ccs couples that step into the CS gate, which
then settles through R3 again. Every increase of R3, Ccs, R5 or Cg slows one of these. The collapse of the bias
nodes while muted does not cost time. Ideal switches (a diagnosis only) that held R3 and R5 off their bias nodes
while muted left the ready point at 122.4 ns (R3 alone) and 123.2 ns (both) at slow_cold, where it was 122.4 ns
without them. Cin only has to follow x, which it does through the 50 ohm source in under 2 ns, so its size costs
no recovery.

## Attempts

The first four were made on the tree before the transconductor coupling capacitors were halved, on the lna deck
that signoff wrote (schematic LNA, slow_hot unless named).

| change | noise figure | effect on the receive-ready time |
|---|---|---|
| R3 2 kohm, R5 1.5 kohm, Cg 2 pF | 4.48 dB | CG gate back about 20 ns sooner at slow_cold |
| R5 3 kohm, Cg 3 pF (kept) | 4.31 dB; 4.91 dB at ss_hot_bcs | the figures of the ready note |
| R3 3 kohm (with R5 1.5 kohm, Cg 2 pF) | 4.43 dB | CS gate time constant 1.5 times longer |
| R3 4 kohm, R5 5 kohm, switches across both until the holds let go | 4.76 dB at ss_hot_bcs | residue still 1.4 mV at 150 ns at slow_cold, so not kept |

The attempts below were made on 296715f. Each one edits the values in a copy of a deck that signoff wrote and
runs it with `ngspice -b run.sp`:

- schematic noise figure, the deck of `signoff sim runs/crossings.toml lna --corner ss_hot_bcs --schematic -j 1`
  with the values edited in its LNA subcircuit
- extracted noise figure, the deck of `signoff sim runs/crossings.toml lna --corner ss_hot_bcs -j 1` with the
  values edited in the merged extraction, so a resized part keeps the parasitics of the old layout
- ready point, the deck of `signoff sim signoff/rxfe.toml chan --corner slow_cold -j 1` (or slow_hot) with the
  values edited in the merged extraction

Most of the chan runs leave the muted-tone run out, which moved the ready point by 0.04 ns on the unchanged LNA
(122.36 against 122.32 ns).

Resistances are the kit's rppd at typical (0.5 um wide: 2.2 kohm at 4 um, 2.7 kohm at 5 um), and capacitor sizes
are areas against today's Cin (115.42 um square), Ccs (51.59 um) and Cg (44.67 um). "Late" means that the bench
stopped with the ready point after the start of its late window, so over 150 ns after done.

| change | NF at ss_hot_bcs, schematic | NF at ss_hot_bcs, extracted | ready, slow_cold | ready, slow_hot |
|---|---|---|---|---|
| none | 4.91 dB | 5.02 dB | 122.3 ns | 125.5 ns |
| R3 3.2, 6.2, 8.3, 12.3 kohm | 4.84, 4.75, 4.73, 4.71 dB | | | |
| R3 4.2 kohm | 4.80 dB | | 144.5 ns | |
| R5 4.2, 5.9, 8.8 kohm | 4.89, 4.87, 4.86 dB | | | |
| R3 4.2 kohm, R5 5.9 kohm | 4.75 dB | | late | 139.8 ns |
| R5 1.6 kohm | 4.99 dB | | 111.4 ns | |
| Cg 2 x | 4.85 dB | | 102.2 ns | |
| Ccs 1.5 x | 4.75 dB | 4.84 dB | 143.4 ns | |
| Ccs 1.5 x, R3 1.7 kohm | 4.80 dB | 4.89 dB | 134.1 ns | |
| Ccs 1.5 x, R3 1.9 kohm | 4.77 dB | 4.86 dB | 139.3 ns | 135.9 ns |
| Ccs 1.5 x, R3 1.7 kohm, R5 2.3 kohm | 4.82 dB | | 125.7 ns | |
| Ccs 1.5 x, R3 1.7 kohm, Cg 1.5 x | 4.75 dB | | 148.0 ns | |
| Ccs 2 x, R3 1.3 kohm | 4.75 dB | | 143.3 ns | |
| Cg 2 x, Ccs 1.25 x | 4.75 dB | | 149.1 ns | |
| Cg 2 x, Ccs 1.5 x, R3 1.7 kohm | 4.74 dB | | late | |
| Cg 2 x, Ccs 1.25 x, R3 2.7 kohm | 4.71 dB | | late | |
| Cin 1.25 x, 1.5 x, 2 x | 4.84, 4.79, 4.75 dB | 2 x: 4.84 dB | 1.5 x: 123.4 ns | |
| Cin 1.5 x, Ccs 1.25 x | 4.69 dB | 4.78 dB | 133.2 ns | 133.9 ns |
| Cin 1.5 x, R3 2.7 kohm | 4.75 dB | 4.85 dB | 127.2 ns | |
| Cin 1.5 x, R3 2.7 kohm, R5 4.2 kohm | | 4.82 dB | 139.2 ns | |
| Cin 1.64 x, R3 3.2 kohm | | 4.80 dB | 137.1 ns | |
| Cin 1.64 x, R3 2.7 kohm (kept) | 4.73 dB | 4.83 dB (4.84 dB as drawn) | 127.3 ns | 131.4 ns |

The ready point does not move smoothly with these values. It is the last time that the residue exceeds 1 mV,
and between 90 and 150 ns after done the residue hovers near 1 mV while the CS and CG gains settle against each
other, so a slower CG gate alone (Cg 2 x) happened to read 102 ns while it and a larger Ccs together read 149 ns.
Only changes that were run at both slow corners are relied on.

## Fix

Cin is 33 pF (148 um square in `xschem/lna.sch`, drawn as 2 x 2 units of 74 um, just under the 75 um that one MIM
may have), and R3 is 2.7 kohm (rppd 0.5 / 5 um). R5 stays at 3 kohm. Raised to 4.2 kohm beside Cin 1.5 x and R3
2.7 kohm, it bought 0.03 dB for 12 ns of ready time, and 5.9 kohm beside R3 4.2 kohm pushed slow_cold past the
late window. The layout script keeps the top and right edges of Cin where they were and grows it to the left and
down, so the rest of the LNA is unchanged. The LNA now covers 41,061 um2 (28,374 um2 before).

`signoff run signoff/lna.toml` ends in SIGNOFF PASS (DRC, LVS and the planted fault), with a drawn noise figure
of 2.87 to 4.29 dB over the locked corners (slow_hot highest, 4.42 dB before). The figures below come from
`signoff sim signoff/rxfe.toml BENCH --corner CORNER -j 1` and, for the crossings, `signoff sim
runs/crossings.toml lna --corner CORNER -j 1`, on the extracted LNA.

| row | typical | slow_cold | slow_hot | fast_cold | ss_hot_bcs |
|---|---|---|---|---|---|
| LNA noise figure (at most 5.0 dB) | 3.60 dB | 2.87 dB | 4.28 dB | 3.05 dB | 4.84 dB |
| S11 (at most -7 dB) | -8.03 dB | -7.98 dB | -7.83 dB | -8.18 dB | -8.27 dB |
| receive-ready time (at most 150 ns) | 89.4 ns | 127.3 ns | 131.4 ns | 76.7 ns | |
| tone while muted (at most -30 dB) | -48.4 dB | -48.6 dB | -46.9 dB | -50.2 dB | |
| gain after calibration under a tone | 26.5 dB | 26.5 dB | 25.8 dB | 26.6 dB | |
| residual offset after that sequence | -1.99 mV | -1.91 mV | -2.16 mV | -1.74 mV | |

The receive-ready time was 75.7, 122.3, 125.5 and 71.7 ns before (same commands on 296715f). The conv bench at
slow_hot gives 22.72 dB of conversion gain to I at LO 2.0 GHz (22.6 dB before). The cal bench at slow_cold,
slow_hot and fast_cold, three mismatch samples each, leaves residual offsets of at most 2.84 mV on I (slow_hot)
and -4.31 mV on Q (fast_cold), against 2.86 and -4.33 mV before, and the comparator clocks dip by at most 43.5 mV
after done. The other crossings read noise figures of 4.62 dB (ff_hot_bcs), 3.31 dB (ss_cold_bcs), 2.75 dB
(ff_cold_wcs) and 4.07 dB (ff_hot_wcs).

The price is S11 at 2.0 GHz. The larger Cin puts 78 fF more plate capacitance on rfin (233 fF against 155 fF in
the extraction), so S11 reads -7.83 dB at slow_hot against -7.98 dB, and the worst crossing, ff_hot_wcs, reads
-7.63 dB against -7.78 dB.
