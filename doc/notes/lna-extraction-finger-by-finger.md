# Channel transients slower with the extracted LNA

With the drawn LNA in the channel, chan took about 14 minutes of CPU at slow_cold against 5 minutes on the
schematic (`signoff sim signoff/rxfe.toml chan`, eight to twelve runs on the machine at once).

Cause: Magic extracts every finger as a device of its own (216 MOS devices in the LNA), so the channel gained
about 180 PSP instances, 14 of them shorted dummies. The LNA schematic has one instance for each device, and PSP evaluation
takes most of a channel transient's CPU.

A first merge joined the fingers that share all four nets into one device with ng fingers, as LVS does. It was
dropped. The merged devices carry the same current and transconductance, but about 25% less gate capacitance,
because the kit simulates a single-finger instance with its own edge terms. Four unit fingers in parallel gave
12.2 fF of gate capacitance at 1 GHz against 9.2 fF for one device with ng = 4 (tt, 0.6 V), and that LNA read
0.5 dB more gain and 1 dB better S11 at slow_hot than Magic's own netlist.

Fix: `layout/merge_fingers.tcl` (`make lna-merged`) takes Magic's finger-by-finger netlist from `signoff
extract` and replaces each group of unit fingers that agree in all four nets and in every parameter (w, l and
the junction areas and perimeters) with one unit-finger instance with m. The kit passes m to PSP as its
multiplier, so each finger keeps its own edge charge. A finger drawn the other way round (drain and source
swapped) stays in a group of its own, so every junction area stays on the net that Magic put it on. A dummy
with all four terminals on vss carries nothing and is left out, as LVS leaves it out. The 216 devices become
36 instances. Wiring capacitance, resistors and capacitors are copied unchanged. The channel
benches of `signoff/rxfe.toml` simulate this netlist (`extracted` in the LNA's cell). LVS and the LNA's own
configuration keep Magic's netlist.

## Agreement

`make fingers` (`runs/fingers.tcl`) ran the lna bench at the four locked corners and the conv bench at slow_hot
with the LO at 2.0 GHz on both netlists, one run at a time, on a clean clone of commit 71fd6a0 (the merge
without the shorted dummies). The run on 887b1d0, whose merge kept them, gave the same differences to the
last digit. The largest difference of each curve over 0.4 to 2.0 GHz (81 points), the merged netlist less
Magic's, is below. Every one lies at 2.0 GHz.

| corner | LNA gain | S11 | NF |
|---|---|---|---|
| typical | +0.0033 dB | +0.0013 dB | -0.0015 dB |
| slow_cold | +0.0044 dB | +0.0014 dB | -0.0016 dB |
| slow_hot | +0.0033 dB | +0.0009 dB | -0.0017 dB |
| fast_cold | +0.0030 dB | +0.0015 dB | -0.0011 dB |

Both netlists give conv 22.565 dB and 19.548 mW at slow_hot and 2.0 GHz. Every difference is well within the
0.05 dB that the merge must hold.

## CPU

| run | Magic's netlist | merged |
|---|---|---|
| conv, slow_hot, LO 2.0 GHz | 68.0 s | 40.2 s |
| chan, typical | 1407 s | 944 s |

The conv times are user and system time of the same `make fingers` runs on 71fd6a0 (trapezoidal rule, 20 ps
steps), with the CI of the same commit on two other cores. The chan times are the wall times of
two single-threaded runs on the tree before the trapezoidal rule and the rsil change (`signoff sim
signoff/rxfe.toml chan --corner typical`, with and without `-D lna_netlist=build/extracted/lna.spice`), with
three other runs on the machine. Both chan runs printed the same figures to every digit (ready 106.22 ns, offset
0.0842 mV, gain 26.702 dB, mute -49.626 dB).

## Mismatch

An m copy shares one mismatch draw. The kit scales the threshold term with the total gate area of the copy,
but not the width and length terms, so the copy overstates the mismatch of a device drawn as many fingers
(kit-notes: 4.2% drain current sigma for one finger with m = 4 against 3.5% for four fingers apart). No row
over mismatch rests on the LNA's. Its outputs reach the transconductor gates through coupling capacitors, and
the gates take their DC from the transconductor's own replica, so the LNA's DC never reaches the offset that
the search trims. Its mismatch moves only the small-signal balance of the two outputs, and with it the small
second-order product of the -40 dBm tone during reception. At an IIP2 of even +20 dBm that product is about
0.07 mV at the output, against the 12 mV offset row.
