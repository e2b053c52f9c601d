# LNA noise figure at the ss_hot_bcs crossing

At ss, 1.08 V, 105 C with bcs resistors and capacitors, the lna bench gives a noise figure of 5.01 dB on the
extracted LNA (`make crossings`, see `doc/crossings.md`), against the specification's 5.0 dB. The locked corners
pass, with 4.40 dB at slow_hot.

Cause: the worst noise figure sits at 0.4 GHz, where the CS gate bias resistor R3 and the CG gate filter R5 add
noise that the cancellation does not remove. Both were lowered for the recovery after the mute (R3 from 20 to
2 kohm, R5 from 5 to 3 kohm), and at bcs they are lower still. The drawn LNA adds about 0.1 dB over the schematic.

Each change below was run on the lna deck that signoff wrote (schematic LNA, slow_hot unless named):

| change | noise figure | effect on the receive-ready time |
|---|---|---|
| R3 2 kohm, R5 1.5 kohm, Cg 2 pF | 4.48 dB | CG gate back about 20 ns sooner at slow_cold |
| R5 3 kohm, Cg 3 pF (kept) | 4.31 dB; 4.91 dB at ss_hot_bcs | the figures of the ready note |
| R3 3 kohm (with R5 1.5 kohm, Cg 2 pF) | 4.43 dB | CS gate time constant 1.5 times longer |
| R3 4 kohm, R5 5 kohm, switches across both until the holds let go | 4.76 dB at ss_hot_bcs | residue still 1.4 mV at 150 ns at slow_cold, so not kept |

Fix: none yet. The ready row already misses by a few ns at the slow corners, and every change that buys noise
figure slows the gates' recovery. The crossing miss is listed in `signoff/pending`.

With the transconductor coupling capacitors halved (commit c9732ef), the same crossing reads 5.02 dB and the ready
row has about 25 ns of margin at slow_cold (124.5 ns). R3 and R5 could then be raised again to buy noise figure,
but both sit in the drawn LNA, so that change needs the layout redrawn and checked, and it was not made.
