# Conversion gain margin at 2 GHz

With the mute in place the conv bench gave 20.62 dB at slow_hot with the LO at 2 GHz (schematic, against 20.79 dB
before the mute), and 19.42 dB at the ss_hot_bcs crossing (ss, 1.08 V, 105 C, bcs resistors and capacitors), which
misses the 20 dB limit. The drawn LNA was expected to lose about 1 dB more at 2 GHz.

Cause: the CG output (R1 near 500 ohm at slow_hot) sees about 300 fF, and 180 fF of it is the input of the two
transconductor pairs (an AC run that drove outp with a current showed 335 fF with the pairs and 144 fF without).
Its pole near 1.75 GHz costs 3.4 dB on the CG path between 0.4 and 2 GHz. At bcs the loads and Rf are lower too.

Each lever was tried alone on the conv deck that signoff wrote for slow_hot and 2 GHz, run with ngspice:

| change | gain at slow_hot, 2 GHz |
|---|---|
| none | 20.62 dB |
| transconductor coupling capacitors turned, bottom plate on the gate side | 20.57 dB |
| transconductor pair and replicas at 0.2 um (33 um a side) instead of 0.3 um | 21.20 dB |
| Rf 10% higher, Cf 10% lower | 21.39 dB |
| LO buffer 1.5 times wider | 20.99 dB |

The CS device at half its current density (200 fingers, replicas doubled) gave 0.1 dB less LNA gain, so S5's lever
was not taken. With the pair at 0.2 um, Rf 10% higher and the wider LO buffer, ss_hot_bcs gave 21.26 dB, then
21.95 dB with Rf 20% higher, while a LO buffer twice as wide added only 0.09 dB more.

Fix: the pair at 0.2 um, Rf 3.1 kohm with Cf cut to keep Rf Cf at 1.2 ns, the LO buffer 1.5 times wider, the
level-shift sinks scaled to the new Rf (70.2 um) and the DAC unit cut to 1/3 uA, so the LSB stays near 2 mV.
`signoff sim signoff/rxfe.toml conv --corner slow_hot --at flo=2e9 --schematic` now gives 22.95 dB. The TIA loop
keeps 62 degrees at slow_hot and the highest mirror-set gate stays 0.26 V under vdd at slow_cold (`loop` bench,
schematic). The figures with the extracted LNA are in the README and in `doc/crossings.md`.
