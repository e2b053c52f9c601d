# Receive-ready time over 150 ns

With the tone on from time zero, the chan and cal benches stop with "ready point ... not before the late window"
at typical, and chan does so at the other three corners too (schematic). The late window starts 150 ns after done,
and the output has not settled by then.

| run (schematic) | ready point after done | window start after done |
|---|---|---|
| `signoff sim signoff/rxfe.toml chan --corner typical` | inside the window (437.5 ns absolute) | 149.6 ns |
| `signoff sim signoff/rxfe.toml chan --corner slow_hot` | inside the window (437.5 ns absolute) | 149.6 ns |
| `signoff sim signoff/rxfe.toml cal --corner typical`, samples 1, 2, 3 | 158.3, 158.2, 148.5 ns | 149.6 ns |
| chan deck for slow_cold and for fast_cold, run by hand with ngspice | inside the window (437.5 ns absolute) | 149.6 ns |
| chan deck run by hand to 700 ns, typical | 239.5 ns | 399.6 ns |
| chan deck run by hand to 700 ns, slow_hot | 301.4 ns | 399.6 ns |

Cause: the runs to 700 ns, with the LNA and transconductor nodes saved, show the sequence. While muted, the output
holds keep the LNA outputs within 20 mV of their reception level at typical (60 mV at slow_hot). At done the holds
let go at once, but the CS and CG gates start from vss and take 56 and 111 ns to come within 10% of their bias (66
and 135 ns at slow_hot). Until then both LNA devices carry little current, so the outputs rise by 0.46 and 0.59 V.
The coupling capacitors hand that step to the transconductor gates (0.36 and 0.48 V), which throws the drain
common-mode loop off by 0.4 V. That loop, which crosses at a few MHz, brings the drains back within 6 mV of their
level only about 390 ns after done at typical and 460 ns at slow_hot, and the received tone still grows by 0.5%
(typical) and 0.9% (slow_hot) between 300 and 450 ns after done.

Fix: open, in the LNA. Releasing the holds only once the gates are back would remove most of the step that the
transconductors see. The benches keep their window at 150 ns after done, so they pass once the circuit does.
