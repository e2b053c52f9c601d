# Receive-ready time at slow_hot with half of Rf in rsil

With half of each Rf in rsil (`doc/notes/p1db-slow-cold-output-swing.md`), chan gave a receive-ready time of
145.8 ns at slow_hot against the 150 ns row, where it had been 116 ns. slow_cold moved from 125 to 126 ns.

Cause: the gain at slow_hot rose by 0.95 dB at 1 GHz. What sets the ready point at the slow corners is a residue
of 1 to 3 mV that decays slowly after done (`doc/notes/receive-ready-time.md`), so 12% more of it at the output
moved its last crossing of 1 mV by 30 ns.

Fix: the transconductor coupling capacitors are halved again, to 0.375 pF (15.78 um square), so the step that
the LNA outputs hand to the pair's gates when the holds let go decays in about 8 ns instead of 16. With the gate
capacitance near 30 fF, the divider costs 0.24 dB at 2.0 GHz and slow_hot.

| run (`signoff sim signoff/rxfe.toml BENCH --corner C`, extracted LNA) | rsil half | and capacitors halved |
|---|---|---|
| chan ready, slow_hot | 145.8 ns | 112.1 ns |
| chan ready, slow_cold | 126.3 ns | 122.4 ns |
| conv gain, slow_hot, 2.0 GHz | 22.80 dB | 22.57 dB |
| model 1 dB point, slow_cold | -15.47 dBm | -15.33 dBm |
| S11, slow_hot | -8.03 dB | -7.99 dB |
| LNA noise figure, slow_hot | 4.41 dB | 4.41 dB |

A smaller rsil share (35%, with full-size capacitors) was tried first and gave 142.9 ns at slow_hot, so it was
not kept.
