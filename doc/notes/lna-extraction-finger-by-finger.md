# Channel transients slower with the extracted LNA

With the drawn LNA in the channel, chan took about 14 minutes of CPU at slow_cold against 5 minutes on the
schematic (`signoff sim signoff/rxfe.toml chan`, eight to twelve runs on the machine at once).

Cause: Magic extracts each of the array's 220 fingers as a device of its own, so the channel gained about 200 PSP
instances, 14 of them shorted dummies. The LNA schematic has one instance for each device.

A script that merged the fingers sharing all four nets into one device with ng fingers (as LVS does) was tried and
dropped. The merged devices carry the same current and transconductance, but about 25% less gate capacitance, because
the kit simulates a single-finger instance with its own edge terms. Four unit fingers in parallel gave 12.2 fF of
gate capacitance at 1 GHz against 9.2 fF for one device with ng = 4 and the same junction areas (tt, 0.6 V). The
merged LNA then read 0.5 dB more gain and 1 dB better S11 at slow_hot than Magic's own netlist, so the benches keep
signoff's finger-by-finger extraction, which is the pessimistic one, and take its CPU cost.

With Magic's netlist the chan runs took 11 to 13 minutes and the cal runs 11 to 13 minutes in the `.ci/run` of
commit 72380c3 (29 minutes in all), with eight runs on the machine at once, against the 10 minutes aimed at for
the longest run. That
aim is missed and stands open. A wider time step (20 ps, 17% less CPU) was measured on chan but not taken,
because it moved the averaged residue of the ready rule by 0.35 mV.

A third attempt changed the solver. ngspice uses Sparse 1.3 here, and KLU is often faster on circuits of this size.
The deck of the model bench's -40 dBm channel run (70 ns, typical, extracted LNA) took 77.4 s of CPU with Sparse
and 81.9 s with KLU (`.option klu`), with the same gain to 0.0001 dB, so the solver stays.
