# rxfe

rxfe is a self-calibrating wideband zero-IF downconverter front end for IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 105 C). It takes 0.4 to 2.0 GHz at a 50 ohm input and delivers differential I and Q outputs with
at least 20 dB of voltage conversion gain each, and it trims the offset of both outputs at start-up. Static codes
found at test trim the second-order intercept (IIP2) of each output.

```
            LNA (balun, noise-cancelling)        I path        IIP2 trim I (ti5..ti0)
                                                                v
 rfin ---+--[CG: Rb, R1]---- lnap ---+--> gm I --> mixer I --> TIA I --+--> outip, outin
 50 ohm  |                           |    (lo0, lo180)          ^       |
         +--[CS: Cc, R2]---- lnan ---+                        DAC I    cmp I <-- clk
                ^                    |                          ^       | cmpi
                | en                 |                          | di    v
                +--------------------|------------------ done -- SAR logic (rtl/sar_cal.sv)
                                     |                          | dq    ^    done stops both
                                     |                          v       | cmpq  comparator clocks
                                     |                        DAC Q    cmp Q <-- clk
                                     |                          v       |
                                     +--> gm Q --> mixer Q --> TIA Q --+--> outqp, outqn
                                          (lo90, lo270) ^
                                            IIP2 trim Q (tq5..tq0)
```

The common-gate device sets the 50 ohm match and the common-source device senses the same input voltage,
so the common-gate channel noise reaches both outputs in phase and cancels differentially. Each LNA output is
AC-coupled to one gate of the I pair and one of the Q pair. The pairs are source-degenerated NMOS
transconductors on PMOS sources, with a drain common-mode loop and a hold capacitor across the drains. They
are AC-coupled to four-switch passive mixers driven by a 25% four-phase LO through inverter buffers. Each
mixer's IF side is the virtual ground (0.30 V) of an RC-feedback TIA on a two-stage Miller OTA. Half of each
TIA's Rf is rsil, whose resistance rises with temperature, so the gain moves less from cold to hot than the
transistors alone would make it. The Q mixer's LO phases lag the I mixer's by a quarter period, so with the RF
above the LO the Q output leads the I output by 90 degrees.

Each mixer carries an IIP2 trim. Its switch gates are AC-coupled from their LO buffers through 2 pF and biased
through 1 kohm from two gate bias lines, one for the lop pair and one for the lon pair. A 6-bit signed current
DAC for each mixer (`cells/gtrim.spice`, codes ti5..ti0 and tq5..tq0) sets the lines 2 mV a code apart, at about
0.32 vdd, so the top of the gate swing sits at vdd, and 4 pF on each line keeps the LO's ripple off it. A code
widens one pair's conduction window against the other's, which moves the second-order product that mismatch
leaves at the IF. The codes are found at test for each part, like any factory trim, and the start-up calibration
does not touch them.

At start-up a 7-bit current DAC at each TIA input is set by a successive-approximation search, clocked at
40 MHz, on the decisions of a StrongARM comparator that watches that TIA's output. Both searches share one
trial bit in the logic, so they end in the same clock period and raise one done. Done stops both comparators'
clocks: their clock buffers then hold the latches in precharge, so reception carries no 40 MHz kickback and the
comparators draw no current. The logic's reset is asynchronous, so a reset clears done and the clocks run again.

The search runs with the antenna connected, so the LNA is muted until done rises. While its enable (`en`, driven
by done) is low, two small switches pull the CS and CG gates to vss and both devices turn off, while the
transconductors, LO, mixers and TIAs run as in reception. A -40 dBm tone then reaches the worse output 47.2 to
51.6 dB down. Two holds keep the LNA outputs near their reception level while muted, and each lets go only once its own
device carries 60% of its current again. What still reaches the transconductor gates decays in about 8 ns through
their 0.375 pF coupling capacitors. Both outputs are ready to receive 95.4 ns after done at typical and 135.2 ns
at slow_cold, the slowest corner (the receive-ready time, see Results).

The LNA is drawn in Magic (`layout/lna.tcl`). Its CS and CG devices and their replicas come from one unit finger
(2.5 um / 0.13 um) in one common-centroid array, and Rb and its replica from one rppd unit. Every channel bench
simulates the extracted LNA. Magic extracts each finger as a device of its own, and `layout/merge_fingers.tcl`
(`make lna-merged`) turns each group of fingers that agree in their four nets and every parameter into one
unit-finger instance with m and leaves out the 14 dummies whose terminals are all on vss, which cuts the LNA from
216 MOS devices to 36. The merged netlist gives the same LNA gain, S11 and noise figure as Magic's within
0.005 dB at every corner, and the same conversion gain at slow_hot and 2.0 GHz (22.637 dB, `make fingers` on an
export of e638c22, `doc/notes/lna-extraction-finger-by-finger.md`). LVS and the LNA's own configuration keep
Magic's netlist. The LNA's input capacitor is 33 pF and its CS gate bias resistor 2.7 kohm, which brought the
noise figure at ss, 1.08 V, 105 C with bcs passives from 5.02 to 4.84 dB (`doc/notes/lna-nf-ss-hot-bcs.md`).

## Blocks

| block | file | ports |
|---|---|---|
| LNA | `xschem/lna.sch`, drawn by `layout/lna.tcl` | rfin outp outn ibias en vdd vss |
| transconductor | `cells/gm.spice` | inp inn outp outn vbn vdd vss |
| LO buffer | `cells/lobuf.spice` | in out vdd vss |
| mixer | `cells/mixer.spice` | rfp rfn ifp ifn lop lon bp bn vss |
| IIP2 trim | `cells/gtrim.spice` | outp outn t5 t4 t3 t2 t1 t0 ibias vdd vss |
| OTA | `cells/ota.spice` | inp inn outp outn ibias vdd vss |
| TIA | `cells/tia.spice` | inp inn outp outn ibias vdd vss |
| offset DAC | `cells/idac.spice` | outp outn d6 d5 d4 d3 d2 d1 d0 ibias vdd vss |
| comparator | `cells/cmp.spice` | inp inn clk stop out vdd vss |
| bias | `cells/bias.spice` | ibias lna gmi gmq tiai tiaq daci dacq trimi trimq vdd vss |
| channel | `cells/rxfe.spice` | rfin lo0 lo90 lo180 lo270 clk ibias di6..di0 dq6..dq0 done cmpi cmpq ti5..ti0 tq5..tq0 outip outin outqp outqn vdd vss |
| SAR logic | `rtl/sar_cal.sv` | clk rst_n cmpi cmpq done di[6:0] dq[6:0] |

The bench supplies 100 uA into `ibias` from a 1 Mohm source. The bias block hands 200 uA to the LNA, 50 uA to
each transconductor and TIA, and 20 uA to each offset DAC and each gate trim. The logic runs beside the channel in ngspice through
d_cosim and Verilator (`rtl/sar_cal_cosim.sv` has one input vector {clk, rst_n, cmpi, cmpq} and one output
vector {done, di[6:0], dq[6:0]}). It is clocked from the I comparator's buffered clock node, so both see the same
edge, and that clock stops with the comparators' while done is high.

## Results

Every figure below comes from one run of `make test` (`.ci/run`) on a clean clone of commit 5a07fac with an
empty HOME, unpinned on eight cores. Each bench ran at the four locked corners: typical (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C) and fast_cold (ff, 1.32 V, -40 C). Every channel
bench simulates the extracted layout of the LNA (Magic, capacitance only, its identical fingers merged with m)
with the other blocks as schematics. The startup, cmp and trim benches have no LNA. The model rows come from the
Verilog-A model composed at each corner from block runs on the same netlists. The LNA's configuration ends in
SIGNOFF PASS and the channel's in SIGNOFF OPEN, whose one failing row, iip2, stands in `signoff/pending`. The
CI runs of c3735f9 on a clean clone, the same circuits and benches, read every row's figure the same, unpinned
and pinned to two cores (see Run time).

| row | limit | typical | worst of the four corners | LNA | bench |
|---|---|---|---|---|---|
| conversion gain to I, LO 0.4 / 1.0 / 2.0 GHz | at least 20 dB | 27.4 / 26.5 / 24.3 dB | 22.6 dB (slow_hot, 2.0 GHz) | extracted | `conv` |
| conversion gain to Q, LO 0.4 / 1.0 / 2.0 GHz (own row) | at least 20 dB | 27.4 / 26.5 / 24.3 dB | 22.6 dB (slow_hot, 2.0 GHz) | extracted | `conv` |
| image rejection, LO 0.4 / 1.0 / 2.0 GHz (own row) | at least 30 dB | 77.8 / 71.0 / 46.7 dB | 46.7 dB (typical, 2.0 GHz) | extracted | `conv` |
| image rejection, 3 mismatch samples at typical, LO 2.0 GHz (own row) | at least 30 dB | 34.6 dB (sample 3) | typical only | extracted | `conv` |
| LNA noise figure, highest over 0.4 to 2.0 GHz | at most 5.0 dB | 3.59 dB | 4.27 dB (slow_hot) | extracted | `lna` |
| S11, highest over 0.4 to 2.0 GHz | at most -7 dB | -8.06 dB | -7.84 dB (slow_hot) | extracted | `lna` |
| TIA loop phase margin | at least 55 deg | 61.8 deg | 58.7 deg (fast_cold) | extracted | `loop` |
| TIA common-mode loop phase margin | at least 45 deg | 113 deg | 102 deg (fast_cold) | extracted | `loop` |
| transconductor drain loop phase margin | at least 45 deg | 66.4 deg | 60.6 deg (fast_cold) | extracted | `loop` |
| TIA output common mode over vdd after start-up | 0.4 to 0.6 | 0.529 | 0.538 (fast_cold), 0.496 (slow_cold) | none | `startup` |
| transconductor drain common mode over vdd | 0.45 to 0.75 | 0.597 | 0.592 (slow_hot) | none | `startup` |
| residual I offset under a -40 dBm tone, 3 mismatch samples | within 12 mV | not a row corner | -3.44 mV (fast_cold) | extracted | `cal` |
| residual Q offset, the same runs (own row) | within 12 mV | not a row corner | -4.04 mV (slow_hot) | extracted | `cal` |
| search time to the common done | at most 250 ns | not a row corner | 170.4 ns | extracted | `cal` |
| comparator clocks after done, deepest dip or tail-gate rise, the same runs (own row) | at most 0.1 V | not a row corner | 36.6 mV (slow_hot) | extracted | `cal` |
| supply power, LO 2 GHz | at most 36 mW | 26.4 mW | only typical is a row | extracted | `conv` |
| calibrate under a tone at 1.010 GHz, then receive it | at least 20 dB | 26.5 dB | only typical is a row | extracted | `chan` |
| residual offset after that sequence | within 12 mV | -1.99 mV | -2.13 mV (slow_hot) | extracted | `chan` |
| receive-ready time after done, later of I and Q (own row) | at most 150 ns | 95.4 ns | 135.2 ns (slow_cold) | extracted | `chan` |
| tone while muted, reset held, worse of I and Q, against reception (own row) | at most -30 dB | -49.0 dB | -47.2 dB (slow_hot) | extracted | `chan` |
| comparator decision on 0.5 mV or less, 3 mismatch samples (own row) | at most 5 ns | not a row corner | 2.69 ns (slow_cold) | none | `cmp` |
| IIP2 after trim, either output, 3 mismatch samples at -40, 27 and 105 C, codes from `make iip2-search` (own row) | at least +50 dBm | **+46.5 dBm** (sample 1, -40 C), +51.9 dBm or more at 27 and 105 C | typical only, open in `signoff/pending` | extracted | `iip2` |
| IIP2 trim step, one code (own row) | 1.5 to 2.7 mV | 2.06 mV | 1.96 mV (fast_cold), 2.19 mV (slow_hot) | none | `trim` |
| IIP2 trim, largest step error (own row) | at most 0.5 LSB | 0.006 LSB | 0.010 LSB (slow_cold) | none | `trim` |
| IIP3, tones at 1005 and 1006 MHz, LO 1 GHz | at least -10 dBm | -1.90 dBm | -3.45 dBm (slow_cold) | model, composed from block runs | `model` |
| model gain less the transistors', LO 1 GHz | within 1 dB | +0.074 dB | +0.074 dB (typical and fast_cold) | model against extracted | `model` |
| IIP3, stretch | at least -6 dBm | -1.90 dBm | -3.45 dBm (slow_cold) | model, composed from block runs | `model` |
| input 1 dB compression point, stretch | at least -16 dBm | -13.6 dBm | -15.1 dBm (slow_hot); the model's 1 dB point lies above the transistors', and on transistors at slow_hot the channel compresses by more than 1 dB at -16 dBm, so the stretch row fails on transistors there | model, composed from block runs | `model` |
| transistors' compression at the model's 1 dB point (own row) | 0.9 to 1.1 dB | withdrawn | withdrawn (see Model): over a whole IF period the transistors compress by well over 1 dB at the model's 1 dB point at slow_hot, so the row fails there | extracted | `model` |
| SAR logic testbench failures, Verilator | 0 | 0 | no corners | none | `logic` |
| unknown outputs after reset, Icarus | 0 | 0 | no corners | none | `logic` |
| searches after a reset ending on a wrong code, Icarus (own row) | 0 | 0 | no corners | none | `logic` |
| routing violations, OpenROAD flow | 0 | 0 | no corners | none | `flow` |
| setup / hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.976 / 0.127 ns | worst of both corners | none | `flow` |

IIP3 across the band on transistors, outside CI (`make twotone` on efde84d, the circuits of 5a07fac, extracted
LNA, tones of -35 dBm at LO + 22.5 and 30 MHz, worse side, `doc/twotone.md`):

| corner | LO 0.4 GHz | LO 1.0 GHz | LO 2.0 GHz |
|---|---|---|---|
| typical | -2.48 dBm | -1.79 dBm | -0.18 dBm |
| slow_cold | -4.76 dBm | -3.48 dBm | +1.33 dBm, does not stand |
| slow_hot | -4.53 dBm | -4.00 dBm | -2.55 dBm |
| fast_cold | -1.93 dBm | -1.19 dBm | +0.46 dBm |

Every figure lies above the stretch row's -6 dBm. The lowest, -4.76 dBm at slow_cold and 0.4 GHz, is where the
open LO quarter is longest and the transconductor drains swing most.

The drawn LNA itself (`signoff run signoff/lna.toml`, same run) passes DRC and LVS, and its noise figure with
both transconductor pairs as load is 2.87 to 4.29 dB over the corners (slow_hot highest).

The image rejection is read in the conv runs from a fit of the IF tone on both outputs over one whole IF period
(`benches/iq.ngs`, with known-answer tests in `tests/cases/iq.sp`). The mute row is read in a short run of its own
at the start of the chan bench, with reset held so that done stays low and both codes stay at 1000000, because
during the search the codes move on both outputs. The clock_stop row is read in the cal runs by
`benches/stop.ngs`, and the worse of I and Q in chan by `benches/larger.ngs`, each with known-answer tests in
`tests/cases/`.

Each planted fault is a patch that signoff applies to a copy of the tree, and each was caught in the unpinned CI run of 5a07fac:

| fault | patch in `tests/faults/` | caught by | figure on the faulted copy |
|---|---|---|---|
| CMFB inputs swapped in the TIA | `cmfb_inputs_swapped.patch` | startup row | 0.00026 to 0.998 of vdd, worst 0.00026 (fast_cold) |
| transconductor degeneration shorted | `gm_degeneration_shorted.patch` | startup_gm row | drains at 0.121 to 0.300 of vdd, worst 0.121 (slow_cold) |
| transconductor degeneration and replica resistors drawn on rsil | `gm_degeneration_rsil.patch` | iip3 row, on the model | IIP3 -10.26 to -14.99 dBm, worst at slow_cold |
| done raised one step early | `sar_done_early.patch` | logic bench | 12732 failures |
| the Q search takes the I decision | `sar_q_reads_i.patch` | logic bench | 25462 failures |
| LNA output column left out of the layout | `lna_outp_column_missing.patch` | LVS of the LNA | 17 NMOS in the layout against 12 |
| bit 3 of the IIP2 trim DAC driven from bit 2 | `trim_bit3_from_bit2.patch` | trim_dnl row | 16.0 LSB at every corner |

The rsil fault is a slip in the transconductor cell: its degeneration falls to almost none, so the path gains
8.2 dB (34.46 dB at typical against 26.30 dB) and the model, composed from the faulted block runs, loses its
linearity. The model bench runs to its end at all four corners on the faulted copy, and model_gain can't catch
it, since the model and the transistors share the patched cell (0.15 dB apart at typical). The shorted
degeneration also moves the model. At typical it gives 37.7 dB of gain, an IIP3 of -16.8 dBm and a 1 dB point
of -26.0 dBm, and the composed model still agrees with the transistors within 0.11 dB (`signoff sim
signoff/rxfe.toml model --corner typical` on an export of 887b1d0 with the fault's patch applied, extracted
LNA). Its entry stays on the startup_gm row, whose short bench catches it in under a core-minute.

Figures that the rows do not judge, from the same runs:

| figure | typical | worst of the four corners | LNA | bench |
|---|---|---|---|---|
| I offset before trim (code 1000000), 3 mismatch samples | not run | -37.9 mV (slow_cold) | extracted | `cal` |
| Q offset before trim (code 1000000), the same runs | not run | -48.2 mV (slow_cold) | extracted | `cal` |
| receive-ready time of I in cal (40 MHz IF) | not run | 113.3 ns (slow_cold) | extracted | `cal` |
| supply power, LO 2 GHz | 26.4 mW | 32.8 mW (fast_cold) | extracted | `conv` |
| phase error of Q against I from quadrature, LO 2.0 GHz | -0.532 deg | -0.532 deg (typical) | extracted | `conv` |
| gain of Q less I, LO 2.0 GHz | -0.003 dB | +0.005 dB (fast_cold) | extracted | `conv` |
| phase error and gain of Q less I, 3 mismatch samples, LO 2.0 GHz | +2.144 deg, +0.008 dB (sample 3) | typical only | extracted | `conv` |
| smallest vdd less a mirror-set NMOS gate | 0.446 V | 0.261 V (slow_cold) | extracted | `loop` |
| I and Q TIA input common mode | 0.366 V, 0.366 V | 0.263 V, 0.263 V (slow_hot) | extracted | `loop` |
| transconductor drain swing at -40 dBm, LO 0.4 GHz | 67 mV pp | 81 mV pp (fast_cold) | extracted | `conv` |
| LNA differential voltage gain at 1 GHz | 17.1 dB | 16.3 dB (slow_hot) | extracted | `lna` |

Against the CI run of 7af435f, before the IIP2 trim, the phase error at typical and 2.0 GHz went from +0.08 to
-0.53 deg, so the typical corner now holds the lowest image rejection (46.7 dB), and the mismatch samples read
+-2.1 deg and 34.6 dB at worst against 39.3 dB. The trim adds the gate coupling capacitors, the bias resistors and
the trim DACs, each with mismatch of its own, so the samples are new draws. Neither change was run down further.

## Run time

CI does not yet fit the 100 minutes kept for two cores, which stands in `signoff/pending`. The CI run of c3735f9
pinned to two cores (`taskset -c 0,1`, clean clone, empty HOME) exited 0 after 122.7 minutes: the channel's spec
check took 104.0 minutes and its planted faults 18.0 minutes, and it ended in SIGNOFF OPEN with the iip2 row its
one open item. The unpinned CI run of the same commit on eight cores took 54.2 minutes. The table comes from the
pinned run. It gives the sum of each bench's run times (`make core-minutes`, from the times of each run's deck
and log), and the longest of its runs. Two runs at a time share the two cores.

| bench | runs | core-minutes | longest run (min) |
|---|---|---|---|
| rxfe iip2 | 3 | 67.2 | 22.8 |
| rxfe cal | 9 | 44.1 | 5.5 |
| rxfe chan | 4 | 34.6 | 9.8 |
| rxfe conv | 15 | 27.3 | 3.2 |
| rxfe model | 4 | 18.1 | 4.7 |
| rxfe flow | 1 | 1.7 | 1.7 |
| rxfe loop | 4 | 1.1 | 0.7 |
| rxfe cmp | 9 | 1.0 | 0.1 |
| rxfe startup | 4 | 0.8 | 0.2 |
| rxfe trim | 4 | 0.5 | 0.1 |
| rxfe lna | 4 | 0.4 | 0.2 |
| rxfe logic | 1 | 0.2 | 0.2 |
| rxfe fault gm_degeneration_rsil, model | 4 | 30.1 | 9.0 |
| rxfe fault trim_bit3_from_bit2, trim | 4 | 1.1 | 0.3 |
| rxfe fault gm_degeneration_shorted, startup | 4 | 1.0 | 0.3 |
| rxfe fault cmfb_inputs_swapped, startup | 4 | 0.8 | 0.2 |
| rxfe fault sar_done_early, logic | 1 | 0.1 | 0.1 |
| rxfe fault sar_q_reads_i, logic | 1 | 0.1 | 0.1 |
| lna lna | 4 | 0.2 | 0.1 |
| total | | 230.3 | |

The iip2 bench reads each sample in one run of six ngspice runs (a 560 ns record and a gain run at each
temperature), so on two cores its third sample runs beside little else. Its rows now come first among the
project's rows, because signoff queues the runs in the order of the rows that first need them. In the
unpinned CI run of 5a07fac the channel benches took about 40% more core-minutes than in that of 7af435f (cal
38.0 against 24.7), with the
trim DACs' static transistors in the channel as the likely cause, which was not run down. The rsil fault's model
runs still take about twice the clean ones. Earlier steps that made CI fit are in `doc/notes/ci-two-cores.md`.

At the crossings of the ranges (`make crossings`, `doc/crossings.md`, commit 887b1d0, before the Q search and
the clock stop, I figures only) every block works. The lowest conversion gain is 21.26 dB (ss, 1.08 V, 105 C, bcs passives, LO
2.0 GHz), and the lowest TIA phase margin is 55.4 deg (ss, 1.08 V, -40 C, bcs passives), where Rf is lowest. The
LNA noise figure at ss, 1.08 V, 105 C with bcs passives was 5.02 dB there. With the LNA's larger input capacitor
and lower CS gate bias resistor it reads 4.84 dB at that crossing (`signoff sim runs/crossings.toml lna --corner
ss_hot_bcs` on 309bf2d, extracted, `doc/notes/lna-nf-ss-hot-bcs.md`). Over 16 mismatch samples at slow_cold (`make mismatch`, `doc/mismatch.md`, the same
commit, I only) the residual offset stays within 4.4 mV, and every sample ran. Neither was run again on this tree,
so the Q offset, the Q gain and the image rejection have no crossing or 16-seed figures yet.

A bench run is `signoff sim signoff/rxfe.toml BENCH --corner CORNER` on this tree.

## Model

`model/rxfe.va` (OpenVAF) is the channel at baseband: a port resistance, a third- and fifth-order term ahead of
an ideal mixer on a unit cosine LO, the TIA pole as one RC, a conversion gain and an output offset. It is
continuous time only. The `model` bench (`benches/model.tcl`) composes it at each corner from block runs on the
same netlists as the other benches, takes only its odd-order terms from the whole channel, and then simulates the
model for its own records.

| run | on | gives |
|---|---|---|
| TIA closed loop, .ac, DAC at 1000000 | transistors | the pole (`fpole_mhz`) |
| LNA with both transconductor pairs as load, .ac at 1.010 GHz | extracted LNA | its gain to the transconductor gates (`lna_gain_db`) and the port resistance (`rin_ohm`) |
| LNA alone, a unit current into one output, .ac | extracted LNA | each output's impedance |
| one transconductor, mixer and TIA, LO at 1 GHz, from an ideal antiphase tone behind those impedances | transistors | the path's gain from its gates to the output (`path_gain_db`), and the offset |
| the conv deck at -40 dBm, LO 1 GHz | transistors, extracted LNA | the channel's gain (`gain_transistors_db`), which the model is compared with |
| the conv deck at -20 dBm, and 1.5 dB under the 1 dB point of the cubic alone | transistors, extracted LNA | `c3_per_v2` and `c5_per_v4`, from the gain ratios of the three runs |
| model at -40 dBm | model | `gain_model_db` and `gain_error_db`, the model's gain less the transistors' |
| model from -30 to 0 dBm in 1 dB steps, then 0.1 dB steps across the 1 dB point | model | `p1db_dbm` |
| the conv deck at the model's 1 dB point | transistors, extracted LNA | `p1db_compression_db`, the transistors' compression there (own row, 1 dB within 0.1 dB); the model bench reads 40 ns, under half an IF period, which understates the compression |
| model with two tones at 1005 and 1006 MHz, 2 us | model | `iip3_dbm` (worse side) and the spectrum |

The model's gain is the LNA's gain times the path's, so the 1 dB row compares two separate sets of runs. The
path is driven behind the LNA's own output impedance, so its gates see the LNA's source as in the channel, and its
gain is read from the voltage at its gates, so the load of both pairs on the LNA is counted once, in the LNA run.
The odd-order terms come from clocked runs from the LNA input, so they hold the LNA's own distortion, the drain
swing of the transconductors in the open LO quarters and the TIA's output swing. The transistors compress faster
than a cubic near the 1 dB point, so the fifth-order term is fitted with the third-order one from both large
runs, and the transistors are then run at the model's 1 dB point. The two tones are taken at the highest of -35,
-40, -45, -50 and -55 dBm where the fifth-order term adds less than 0.1 dB to the product
(`iip3_fifth_share_db`), and the record must agree with the intercept that the polynomial gives
(`iip3_formula_dbm`) within 0.1 dB, or the bench fails. The record runs at reltol 1e-8 with 5 ps steps over
exactly 2 us, which puts its floor 50 to 70 dB under the products at slow_cold. The fit code has its
own tests (`tests/model_fit_test.tcl`). `doc/notes/model-gain-fitted-to-its-own-run.md` gives the reasons.

| figure | typical | slow_cold | slow_hot | fast_cold | from |
|---|---|---|---|---|---|
| LNA gain to the transconductor gates, `lna_gain_db` (dB) | 17.159 | 17.619 | 16.379 | 17.780 | extracted LNA, .ac |
| path gain, gates to output, `path_gain_db` (dB) | 9.431 | 8.823 | 9.448 | 8.775 | transistors, clocked |
| model gain, `gain_model_db` (dB) | 26.589 | 26.439 | 25.825 | 26.553 | model, composed |
| channel gain, `gain_transistors_db` (dB) | 26.515 | 26.375 | 25.769 | 26.479 | transistors, extracted LNA, conv deck |
| model less transistors, `gain_error_db` (dB) | +0.074 | +0.064 | +0.056 | +0.074 | row model_gain |
| port resistance, `rin_ohm` (ohm) | 60.21 | 61.92 | 68.18 | 53.14 | extracted LNA, .ac |
| TIA pole, `fpole_mhz` (MHz) | 155.1 | 142.8 | 109.8 | 218.7 | transistors, .ac |
| third-order term, `c3_per_v2` (1/V^2) | -17.15 | -23.91 | -21.67 | -17.74 | transistors, extracted LNA, clocked |
| fifth-order term, `c5_per_v4` (1/V^4) | -2484 | -2802 | -4093 | -1049 | the same |
| 1 dB point, `p1db_dbm` (dBm) | -13.61 | -14.56 | -15.13 | -12.30 | model |
| transistors' compression there, `p1db_compression_db` (dB) | withdrawn | withdrawn | withdrawn | withdrawn | transistors, extracted LNA (see the run table above) |
| two-tone level, `twotone_dbm` (dBm) | -40 | -40 | -40 | -35 | model |
| fifth-order share of the product, `iip3_fifth_share_db` (dB) | 0.062 | 0.052 | 0.090 | 0.072 | model |
| IIP3 from the polynomial, `iip3_formula_dbm` (dBm) | -1.90 | -3.45 | -3.40 | -1.54 | model terms |
| IIP3 from the record, `iip3_dbm` (dBm) | -1.90 | -3.45 | -3.41 | -1.54 | model |

These come from the model bench in the CI run of commit 5a07fac. The model's gain is the sum of the first two
rows, and the channel gain comes from separate runs of the whole channel. Against the CI run of 7af435f, before
the IIP2 trim's gate coupling, the third-order term grew from -18.58 to -23.91 per V^2 at slow_cold and the IIP3
fell there from -2.51 to -3.45 dBm, while at the other corners the term grew by 0.9 to 1.9 per V^2 and the IIP3
fell by 0.05 to 0.28 dB. The switch gates now rest at their bias lines through 1 kohm, which moves their drive at
slow_cold, where the threshold is highest. That this is the cause was not run down.

The model's IIP3 is checked against a two-tone on the transistors outside CI (`make twotone`, `doc/twotone.md`,
commit efde84d, the circuits of 5a07fac, extracted LNA). At the specification's tones the transistors' two
products are unequal, and their worse side lies 0.36 dB under the model at slow_hot and 0.08 and 0.79 dB above it
at typical and fast_cold, at -1.82, -3.77 and -0.75 dBm. At slow_cold the worse side reads -6.25 dBm, which does
not stand, because its product rises only 2.28 dB per dB between -35 and -29 dBm, and at -29 dBm it reads
-4.12 dBm, 0.67 dB under the model. The model is memoryless and gives equal sides, so this is stated as a limit
of the model (`doc/notes/model-iip3-unequal-sides.md`). Across the band, with tones at LO + 22.5 and 30 MHz, the
transistors' IIP3 stays between -4.76 dBm (slow_cold, 0.4 GHz) and +0.46 dBm (fast_cold, 2.0 GHz) wherever it
stands (see Results). At slow_cold and 2.0 GHz the products lie at the simulation's floor and the figure does not
stand (`doc/notes/twotone-floor-2ghz.md`). The bench's line fit (`benches/linefit.tcl`) has its own tests
(`tests/linefit_test.tcl`).

## IIP2 trim

A balanced channel makes no second-order product of its own, and mismatch makes it. The `iip2` bench
(`benches/iip2.tcl`, a command bench) puts two tones of -25 dBm at LO + 410 and 430 MHz with the LO at 1 GHz,
out of the channel and off the 40 MHz clock's harmonics, and reads their product at 20 MHz. Each record runs the
offset search first under the tones, as at start-up, with both comparator clocks stopped at done, then waits
160 ns and fits a window of 200 ns, four periods of the product and whole periods of every line. One
least-squares fit takes an offset, a ramp and every intermodulation line of the tones up to third order around
each LO harmonic (`linefit::fit_whole`, whose lines are orthogonal over such a window, so 326 lines cost little).
The product is referred to the input with the channel's gain at a 20 MHz IF from a short run of its own, so
IIP2 = Pin + 20 log(gain x port tone / product). Each ngspice run includes signoff's header, whose fixed seed
draws the same mismatch in every record of a sample, and sets its own temperature with `.temp`.

The study that chose the trim is in `doc/notes/iip2-mechanism.md`. On the nominal channel the bench reads about
1 uV (+82 dBm or more) against reltol and the time step, and with no tones. One picosecond on one LO edge moves
the product by about 30 uV, 5 mV on a TIA input by 35 uV, 5 mV on a pair of switch gates by about 5 uV, and a
transconductor gate by nothing measurable. The mismatch samples' LO edges lie up to 1.8 ps apart, so the LO
timing sets the product. The gate trim moves each mixer's windows in width only, about 1 uV a millivolt, so two
codes can null only the part of the two products that lies along their lines (`doc/notes/iip2-trim-gate-only.md`).
A skew trim of each mixer's LO lines beside it was tried and made every sample worse, because the product does
not follow the skew linearly (`doc/notes/iip2-trim-skew.md`), and it was taken out.

The codes are found outside CI by `make iip2-search` (`runs/iip2.toml`, bench `iip2_search`), once for each
fixed-seed sample and for the run without mismatch, at the typical process and supply. At 27 C a record at no
trim and one with each code stepped by 8 give every code pair's products, since both products move linearly
with both codes (`iip2::codes` in `benches/iip2lib.tcl`, with known-answer tests in
`tests/iip2_test.tcl`). The least-squares null, clamped to the codes' range, and every pair within three codes of
it are predicted, the pair whose worse output is smallest is read again, and the codes are then kept at -40 and
105 C. On sample 1 the bench also reads the product's slope against the tone level and a record with no tones.
`runs/iip2_codes.tcl` writes the codes into `benches/iip2_codes.txt` and the search's figures into
`doc/iip2_search.md`, both generated and committed. CI's `iip2` bench reads IIP2 at the committed codes, one
record a sample and temperature, so a change of the circuit that moves a null fails the row until the search is
run again.

The search of `make iip2-search` on efde84d (`doc/iip2_search.md`; extracted LNA, the other blocks as
schematics, typical process and supply) found these codes and read these figures, the worse of I and Q in each
cell:

| sample | codes I, Q | 27 C before, after (dBm) | -40 C before, after (dBm) | 105 C before, after (dBm) |
|---|---|---|---|---|
| 1 | -14, 31 | +50.2, +51.9 | +44.2, +46.5 | +55.0, +67.3 |
| 2 | 24, 12 | +49.4, +53.3 | +47.4, +57.0 | +51.4, +56.8 |
| 3 | 28, -21 | +50.5, +52.4 | +44.5, +48.3 | +51.3, +53.1 |
| none | -1, 0 | +82.5, +82.7 | +80.2, +80.2 | +83.2, +83.0 |

The trim lifts every sample above +50 dBm at 27 and 105 C, and samples 1 and 3 miss it at -40 C, so the iip2
row stands open in `signoff/pending`. The trim's own step grows 1.6 times at -40 C, while the samples' products
grow by other factors, so one code found at 27 C can't hold the null over temperature
(`doc/notes/iip2-trim-temperature.md`). On sample 1 the untrimmed product moves 2.07 dB per dB of tone level on
I and 1.92 on Q. A record with no tones at sample 1's codes reads 22.3 dB under the trimmed I product and only
14.0 dB under the trimmed Q product, so the bench's own floor may move sample 1's Q figure after trim by up to
1.8 dB either way.

## Logic bench

The SAR logic has a command bench of its own, `logic` (`benches/logic.tcl`), which no analog corner bears on.
It builds a Verilator testbench (`benches/logic_bench.cpp`) and an Icarus reset test (`benches/logic_reset.sv`)
from `rtl/` and prints three figures. On this tree all three are 0, and the bench takes about 7 s.

| figure | row | counts |
|---|---|---|
| `logic.failures` | logic_bench | failed checks of the Verilator testbench |
| `logic.unknown_outputs` | logic_reset | output bits that are X or Z in Icarus once reset has been asserted |
| `logic.wrong_searches` | logic_restart | searches of the Icarus reset test, each after a reset and one after done with the clocks stopped, that end without done or on a code other than the answer |

The testbench drives the d_cosim wrapper, so the vector order is checked along with the search. Its channel
model puts offset + 1 mV x (code - 64) on each output, and each comparator is high when its output lies above
the comparator's own offset (0, +0.3 or -0.45 LSB). The Q channel gets the opposite offset of the I channel
about its own comparator, so the two answers add up to 1111111 and the searches take opposite decisions at every
step, and every pair is run again with I and Q swapped. We take the ideal answer from the threshold rule, the
last code whose output is not above the threshold, and check di, dq and done after every decision. The offsets
put the answer at each of the 128 codes and three codes beyond either end, and lie just either side of every
threshold. The testbench models the channel's clock stop (the logic's clock is clk OR done) and also checks
1000000 in reset and over 500 clocks of held reset, all ones and all zeros with the comparators held, done after
exactly seven decisions, a reset in either clock phase of a search, and a reset after done in either phase of
clk, after which the search runs again with I and Q swapped. Registers start random in Verilator (the same
`--x-initial-edge` as the d_cosim library), and in Icarus every input and register starts X, so both see what
the reset leaves behind. On this tree the testbench makes 85618 checks in 2514 cases, and the reset test checks
2205 output bits.

| planted fault | patch | failures |
|---|---|---|
| done raised one decision early | `tests/faults/sar_done_early.patch` | 12732 |
| the Q search takes the I decision | `tests/faults/sar_q_reads_i.patch` | 25462 |

## Logic flow

The SAR logic (22 flip-flops) goes through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 with one
script, `flow/flow.tcl`, which runs the flow's `route` target with `flow/config.mk` and `flow/sar_cal.sdc`.
Synthesis reads the SystemVerilog with yosys' read_slang. The flow repairs timing at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners of the standard cells, and the SDC carries a 5% derate (early 0.95,
late 1.05). After detailed routing the script extracts the design with OpenRCX, times it at both corners in
a separate OpenROAD run and prints three figures, each the worst of the two corners. It stops with a
non-zero exit and prints no figure when a tool, a step, a report or a number is missing. `make flow` writes
into `build/flow`, and the `flow` bench of `signoff/rxfe.toml` into its run folder. The flow stops after
routing and fill, so it writes no GDS.

The ports are constrained as follows.

| port | constraint | reason |
|---|---|---|
| clk | 25 ns period, uncertainty 0.1 ns (setup) and 0.05 ns (hold) | 40 MHz calibration clock |
| cmpi, cmpq | arrive 0 to 5 ns after the falling edge of clk | the comparators decide while clk is low, resolve within 5 ns and hold their answers through the high half |
| rst_n | as cmpi | it has no timing of its own, so recovery and removal each get about half a period |
| di[6:0], dq[6:0], done | valid 2 ns after the rising edge, 10 fF load, no hold requirement | each DAC step must settle in its TIA before the next decision, and this leaves it over 10 ns of the 12.5 ns; done must rise well inside the high half, where it stops the comparators' clocks |

Note that the logic has no reset synchroniser, so rst_n must be released away from a rising edge of clk.

On this tree, `signoff sim signoff/rxfe.toml flow` gave the following figures in about 50 s on two cores.

| figure | value | worst path |
|---|---|---|
| route_violations | 0 | |
| setup_slack_ns | 1.081 | d[6] register to the d[6] output, slow |
| hold_slack_ns | 0.126 | d[6] register to itself, fast |

The settings that the kit needs are in `flow/config.mk`: a clock tree with clusters of 8 at most (Liberty's
fanout limit binds the tree too), tracks on the cells' grid, a routing layer adjustment of 0.3 and fill cells
without decaps.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, operating conditions, start-up sequence and
these figures with their curves.

## Using it

Set-up: the EDA tools (ngspice 45, xschem, Magic, KLayout with its Python module, Verilator, Icarus Verilog, OpenVAF, Tcl,
OpenROAD-flow-scripts with `FLOW_HOME` set) and the `signoff` command are on the machine, and `PDK_ROOT` points
at the kits (`/opt/pdk` by default).

    make sim           # main job: the chan bench at the typical corner (calibrate under a tone, then receive)
    make logic-bench   # the SAR logic's Verilator testbench and Icarus reset test
    make test          # build, the measurement tests, then `signoff run` on signoff/lna.toml and signoff/rxfe.toml, and the pending list

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the ranges and writes
`doc/crossings.md`, `make mismatch` runs the cal bench at slow_cold over 16 seeds and writes `doc/mismatch.md`,
`make fingers` compares the merged LNA netlist with Magic's, `make twotone` runs the transistor two-tone at LO
0.4, 1.0 and 2.0 GHz and at the specification's tones, and the model bench, at the four corners and writes
`doc/twotone.md` (about 6.5 core-hours on 7af435f, seven runs at a time by default), `make iip2-search`
finds the IIP2 trim codes of the fixed-seed samples and writes `benches/iip2_codes.txt` and `doc/iip2_search.md`
(88 minutes on efde84d with four runs at a time beside a two-tone run), and `make layout-png` draws `doc/lna_layout.png`.
`make flow` runs the flow script alone, outside its bench. `make core-minutes` prints the run-time table above
from the last `signoff run`. `make datasheet-data` runs the datasheet's sweeps and writes their tables in
`doc/plots/`, and `make datasheet-plots` draws the datasheet's plots from those tables (it needs matplotlib,
`python3 -m pip install matplotlib`).

`signoff` is the project's sign-off command, and the project needs it. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
`signoff/rxfe.limits.toml` and `signoff/lna.limits.toml` are locked copies of the specification's corners and
limits and are never edited here. The project's own rows (ready, cmp_resolve, p1db_agreement, mute, offset_q,
clock_stop, gain_q, image_rejection, image_rejection_mismatch, logic_restart, iip2, trim_lsb and trim_dnl) are in
`signoff/rxfe.toml`. The layout scripts are Tcl, except `layout/extblock.py` and `layout/lna_png.py`, which use
KLayout's Python module because KLayout has no Tcl interface.

## Layout of the repository

| folder | content |
|---|---|
| `cells/`, `xschem/` | the blocks |
| `layout/` | the Magic script of the LNA, its make rules, the finger merge, and the scripts that mark the resistors and draw the picture |
| `rtl/` | the SAR logic, its d_cosim wrapper and make rules |
| `flow/` | the OpenROAD flow script of the SAR logic, its flow configuration and SDC |
| `benches/` | ngspice decks for the benches in `signoff/`, the measurement scripts they source, the model bench and the logic bench |
| `signoff/` | the two sign-off configurations (`rxfe.toml` of kind models, `lna.toml` of kind analog), the locked limits and the pending list |
| `runs/` | the crossing, mismatch, finger, two-tone, IIP2 search and datasheet runs (`runs/runs.mk`, `runs/datasheet.mk`, `runs/twotone.mk`, `runs/iip2.mk`, `runs/crossings.toml`, `runs/twotone.toml`, `runs/iip2.toml`), their report scripts, the IIP2 codes script and the core-minute table |
| `model/` | the Verilog-A model of the channel |
| `tests/` | measurement tests (`tests/run.tcl` on `tests/cases/`), the tests of the report script, of the model's fit (`tests/model_fit_test.tcl`), of the two-tone line fit (`tests/linefit_test.tcl`), of the IIP2 intercept and trim search (`tests/iip2_test.tcl`) and of the codes script (`tests/iip2_codes_test.tcl`), of the finger merge, the finger comparison and the core-minute table, of the logic bench's result lines (`tests/logic_test.tcl`) and of the flow's parsing (`tests/flow_test.tcl`), and planted faults (`tests/faults/`) |
| `doc/` | the datasheet and its plots (`doc/plots/`), the design review, the crossing, mismatch, two-tone and IIP2 search records, the layout picture and the notes on design failures (`doc/notes/`) |
