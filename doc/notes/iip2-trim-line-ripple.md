# IIP2 product of the untrimmed nominal channel

With the trim built (commit 5aa36a7), the nominal channel read 8.97 uV of product on I and 13.84 uV on Q at no
trim (`signoff sim runs/iip2.toml iip2_study --corner typical --at temperature=27 -j 1`, extracted LNA), +67.6 and
+63.9 dBm, where the channel before the trim read 1.46 and 0.81 uV. A bench whose nominal channel reads under
+70 dBm can't judge a +50 dBm row, and the new LNA of 309bf2d was not the cause: the same run on it with the old
mixer read 1.53 and 1.16 uV.

Cause: each switch gate returns its LO current through the mixer's 1 kohm to its bias line, and the lines were
bare, so each carried 0.55 V of ripple at the LO (a 12 ns transient of the nominal channel, gates and lines
saved). The two lines of a mixer are fed by unlike sources at code 100000, one 32-unit source on the lop line
and five smaller ones and the spare on the lon line, so the same ripple met unlike drain capacitances and output
conductances, and the two pairs' gates rested on slightly different waveforms.

Fix: 4 pF of MIM from each line to vss in `cells/gtrim.spice` (525e645). On a copy of 5aa36a7 with these capacitors the ripple falls to 49 mV, the gate tops sit at
1.197 V on both pairs, and the nominal channel reads 1.01 and 1.62 uV (+86.6 and +82.5 dBm), back at the bench's
floor (`doc/notes/iip2-mechanism.md`). The bias now settles in about 7 ns when the LO starts.
