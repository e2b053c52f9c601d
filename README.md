# rxfe

rxfe is a self-calibrating wideband zero-IF downconverter front end for IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, -40 to 105 C). It takes 0.4 to 2.0 GHz at a 50 ohm input and delivers a differential I output with at
least 20 dB of voltage conversion gain, and it trims its own output offset at start-up. The Q transconductor,
mixer and TIA are built like the I ones and load the LNA, so every I figure is taken with the real LNA load.

```
            LNA (balun, noise-cancelling)        I path
 rfin ---+--[CG: Rb, R1]---- lnap ---+--> gm I --> mixer I --> TIA I --+--> outip, outin
 50 ohm  |                           |    (lo0, lo180)          ^       |
         +--[CS: Cc, R2]---- lnan ---+                          |      cmp <-- clk
                                     |                        idac      |
                                     +--> gm Q --> mixer Q --> TIA Q --> outqp, outqn
                                          (lo90, lo270)         ^   d6..d0, done
                                                                +--- SAR logic (rtl/sar_cal.sv)
```

The common-gate device sets the 50 ohm match and the common-source device senses the same input voltage,
so the common-gate channel noise reaches both outputs in phase and cancels differentially. Each LNA output is
AC-coupled to one gate of the I pair and one of the Q pair. The pairs are source-degenerated NMOS
transconductors on PMOS sources, with a drain common-mode loop and a hold capacitor across the drains. They
are AC-coupled to four-switch passive mixers driven by a 25% four-phase LO through inverter buffers. Each
mixer's IF side is the virtual ground (0.30 V) of an RC-feedback TIA on a two-stage Miller OTA. At start-up
a 7-bit current DAC at the I TIA input is set by a successive-approximation search, clocked at 40 MHz, on the
decisions of a StrongARM comparator that watches the I output. A second DAC on the Q TIA is held at 1000000, so
both TIAs sit at the same input common mode.

The search runs with the antenna connected, so the LNA is muted until done rises. While its enable (`en`, driven
by done) is low, two small switches pull the CS and CG gates to vss and both devices turn off, while the
transconductors, LO, mixers and TIAs run as in reception. A -40 dBm tone then reaches the output 47 to 50 dB down.
Two holds keep the LNA outputs near their reception level while muted, and each lets go only once its own device
carries 60% of its current again, so the transconductor gates see little of the release. The channel is ready to
receive 106 ns after done at typical and 125 ns at the slowest corner (the receive-ready time, see Results).

The LNA is drawn in Magic (`layout/lna.tcl`). Its CS and CG devices and their replicas come from one unit finger
(2.5 um / 0.13 um) in one common-centroid array, and Rb and its replica from one rppd unit. Every channel bench
simulates the extracted LNA.

## Blocks

| block | file | ports |
|---|---|---|
| LNA | `xschem/lna.sch`, drawn by `layout/lna.tcl` | rfin outp outn ibias en vdd vss |
| transconductor | `cells/gm.spice` | inp inn outp outn vbn vdd vss |
| LO buffer | `cells/lobuf.spice` | in out vdd vss |
| mixer | `cells/mixer.spice` | rfp rfn ifp ifn lop lon vss |
| OTA | `cells/ota.spice` | inp inn outp outn ibias vdd vss |
| TIA | `cells/tia.spice` | inp inn outp outn ibias vdd vss |
| offset DAC | `cells/idac.spice` | outp outn d6 d5 d4 d3 d2 d1 d0 ibias vdd vss |
| comparator | `cells/cmp.spice` | inp inn clk out vdd vss |
| bias | `cells/bias.spice` | ibias lna gmi gmq tiai tiaq daci dacq vdd vss |
| channel | `cells/rxfe.spice` | rfin lo0 lo90 lo180 lo270 clk ibias d6..d0 done cmp outip outin outqp outqn vdd vss |
| SAR logic | `rtl/sar_cal.sv` | clk rst_n cmp done d[6:0] |

The bench supplies 100 uA into `ibias` from a 1 Mohm source. The bias block hands 200 uA to the LNA, 50 uA to
each transconductor and TIA, and 20 uA to each DAC. The logic runs beside the channel in ngspice through
d_cosim and Verilator (`rtl/sar_cal_cosim.sv` has one input vector {clk, rst_n, cmp} and one output vector
{done, d[6:0]}). It is clocked from the comparator's buffered clock node, so both see the same edge.

## Results

Every figure below comes from one run of `make test` (`.ci/run`, 37 minutes on 8 cores) on a clean clone of
commit c9732ef, whose circuits and benches are those of this tree. Each bench ran at the four locked corners:
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C) and fast_cold (ff,
1.32 V, -40 C). Every channel bench simulates the extracted layout of the LNA (Magic, capacitance only) with the
other blocks as schematics, and the startup bench has no LNA. The model rows come from the Verilog-A model fitted
at each corner to channel runs with the extracted LNA. Both configurations end in SIGNOFF PASS.

| row | limit | typical | worst of the four corners | LNA | bench |
|---|---|---|---|---|---|
| conversion gain, LO 0.4 / 1.0 / 2.0 GHz | at least 20 dB | 27.5 / 26.7 / 24.6 dB | 22.0 dB (slow_hot, 2.0 GHz) | extracted | `conv` |
| LNA noise figure, highest over 0.4 to 2.0 GHz | at most 5.0 dB | 3.75 dB | 4.41 dB (slow_hot) | extracted | `lna` |
| S11, highest over 0.4 to 2.0 GHz | at most -7 dB | -8.19 dB | -8.03 dB (slow_hot) | extracted | `lna` |
| TIA loop phase margin | at least 55 deg | 61.9 deg | 61.4 deg (fast_cold) | extracted | `loop` |
| TIA common-mode loop phase margin | at least 45 deg | 113 deg | 102 deg (fast_cold) | extracted | `loop` |
| transconductor drain loop phase margin | at least 45 deg | 66.8 deg | 61.8 deg (fast_cold) | extracted | `loop` |
| TIA output common mode over vdd after start-up | 0.4 to 0.6 | 0.529 | 0.538 (fast_cold), 0.496 (slow_cold) | none | `startup` |
| transconductor drain common mode over vdd | 0.45 to 0.75 | 0.597 | 0.592 (slow_hot) | none | `startup` |
| residual offset under a -40 dBm tone, 3 mismatch samples | within 12 mV | not a row corner | 2.35 mV (fast_cold) | extracted | `cal` |
| search time | at most 250 ns | not a row corner | 170.4 ns | extracted | `cal` |
| supply power, LO 2 GHz | at most 36 mW | 24.6 mW | only typical is a row | extracted | `conv` |
| calibrate under a tone at 1.010 GHz, then receive it | at least 20 dB | 26.7 dB | only typical is a row | extracted | `chan` |
| residual offset after that sequence | within 12 mV | 0.08 mV | 0.23 mV (slow_cold) | extracted | `chan` |
| receive-ready time after done (own row) | at most 150 ns | 106 ns | 125 ns (slow_cold) | extracted | `chan` |
| tone while muted, against reception (own row) | at most -30 dB | -49.6 dB | -46.8 dB (slow_hot) | extracted | `chan` |
| IIP3, tones at 1005 and 1006 MHz, LO 1 GHz | at least -10 dBm | -2.74 dBm | -4.69 dBm (slow_cold) | model, fitted to extracted | `model` |
| model gain less the transistors', LO 1 GHz | within 1 dB | 0.002 dB | 0.002 dB (typical, fast_cold) | model against extracted | `model` |
| IIP3, stretch | at least -6 dBm | -2.74 dBm | -4.69 dBm (slow_cold) | model, fitted to extracted | `model` |
| input 1 dB compression point, stretch | at least -16 dBm | -12.3 dBm | -14.2 dBm (slow_cold) | model, fitted to extracted | `model` |
| SAR logic testbench failures, Verilator | 0 | 0 | no corners | none | `logic` |
| unknown outputs after reset, Icarus | 0 | 0 | no corners | none | `logic` |
| routing violations, OpenROAD flow | 0 | 0 | no corners | none | `flow` |
| setup / hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 1.081 / 0.126 ns | worst of both corners | none | `flow` |

The drawn LNA itself (`signoff run signoff/lna.toml`, same run) passes DRC and LVS, and its noise figure with
both transconductor pairs as load is 2.98 to 4.41 dB over the corners (slow_hot highest). Each planted fault is
caught: the swapped CMFB inputs by the startup row, the shorted degeneration by the iip3 row (-20.6 to -12.2 dBm),
the early done by the logic bench (3913 failures) and the missing output column of the LNA layout by LVS.

Figures that the rows do not judge, from the same runs:

| figure | typical | worst of the four corners | LNA | bench |
|---|---|---|---|---|
| offset before trim (code 1000000), 3 mismatch samples | not run | 40.5 mV (slow_cold) | extracted | `cal` |
| comparator decision on 0.5 mV or less, with mismatch | not run | 2.87 ns (slow_hot) | extracted | `cal` |
| receive-ready time in cal (40 MHz IF) | not run | 127 ns (slow_cold) | extracted | `cal` |
| smallest vdd less a mirror-set NMOS gate | 0.446 V | 0.261 V (slow_cold) | extracted | `loop` |
| I and Q TIA input common mode | 0.366 V, 0.366 V | 0.292 V, 0.292 V (slow_hot) | extracted | `loop` |
| transconductor drain swing at -40 dBm, LO 0.4 GHz | 70 mV pp | 84 mV pp (fast_cold) | extracted | `conv` |
| LNA differential voltage gain at 1 GHz | 16.9 dB | 16.1 dB (slow_hot) | extracted | `lna` |

Run times in that CI run, one thread a run and eight at once: cal 533 to 615 s, chan 586 to 673 s, model 276 to
292 s, conv 69 to 140 s, loop 8 to 17 s, startup 6 to 8 s, lna 4 to 6 s, logic 5 s, flow 40 s; the three rxfe
faults took 580 s together. The longest run (chan at fast_cold, 11 minutes) and the whole CI (37 minutes) are
over the 10 and 30 minutes aimed at, which stands in `signoff/pending`.

At the crossings of the ranges (`doc/crossings.md`, commit 31bc2cf, before the transconductor coupling
capacitors were halved) the lowest conversion gain is 21.0 dB (ss, 1.08 V, 105 C, bcs passives, LO 2 GHz), and
the noise figure there is 5.01 dB. That crossing was run again on c9732ef (`signoff sim runs/crossings.toml conv
--corner ss_hot_bcs --at flo=2e9` and the same for lna): 20.94 dB and 5.02 dB. The noise figure there stands in
`signoff/pending`. Over 16 mismatch samples at slow_cold
(`doc/mismatch.md`, the same commit) the residual offset stays within 2.9 mV.

A bench run is `signoff sim signoff/rxfe.toml BENCH --corner CORNER` on this tree.

## Model

`model/rxfe.va` (OpenVAF) is the channel at baseband: a port resistance, a third-order term ahead of an ideal
mixer on a unit cosine LO, the TIA pole as one RC, a conversion gain and an output offset. It is continuous
time only. The `model` bench (`benches/model.tcl`) fits it at each corner from runs that it makes on the same
netlists as the other benches, and then simulates the model for its own records:

| run | on | gives |
|---|---|---|
| TIA closed loop, .ac, DAC at 1000000 | transistors | the pole (`fpole_mhz`) |
| channel at -40 dBm, tone at 1.010 GHz, LO 1 GHz, clocked | transistors, extracted LNA | port resistance, gain, offset, and the transistors' small-signal gain |
| the same at -20 dBm | transistors, extracted LNA | the third-order term `c3_per_v2`, from the gain ratio of the two runs |
| the same at -16 dBm | transistors, extracted LNA | the transistors' compression at -16 dBm |
| model at -40 dBm | model | `gain_error_db`, the model's gain less the transistors' |
| model from -30 to 0 dBm in 1 dB steps | model | `p1db_dbm` and the model's compression at -16 dBm |
| model with two tones at 1005 and 1006 MHz, -25 dBm each, 2 us | model | `iip3_dbm` (worse side) and the spectrum |

The cubic comes from a clocked run from the LNA input, so it holds the LNA's own distortion and the drain swing
of the transconductors in the open LO quarters. At slow_cold the transistors compress by 1.07 dB at -16 dBm and
the model by 0.65 dB, so the model's 1 dB point (-14.2 dBm) is about 2 dB late there, because the real
compression grows faster than a cubic above -20 dBm. The IIP3 rows rest on the cubic term fitted at -20 dBm.
The fit code has its own tests (`tests/model_fit_test.tcl`).

| corner | c3 (1/V^2) | pole (MHz) | gain, transistors / model (dB) | compression at -16 dBm, transistors / model (dB) | IIP3 (dBm) | P1dB (dBm) |
|---|---|---|---|---|---|---|
| typical | -19.9 | 154 | 26.684 / 26.686 | 0.52 / 0.41 | -2.74 | -12.3 |
| slow_cold | -30.3 | 131 | 27.356 / 27.357 | 1.07 / 0.65 | -4.69 | -14.2 |
| slow_hot | -24.6 | 122 | 24.996 / 24.997 | 0.69 / 0.57 | -4.13 | -13.7 |
| fast_cold | -20.1 | 196 | 27.641 / 27.643 | 0.44 / 0.37 | -2.30 | -11.9 |

These come from the model bench in the CI run of commit c9732ef. Its planted fault shorts the transconductor
pair's degeneration (`tests/faults/gm_degeneration_shorted.patch`). The fitted model then gives an IIP3 of
-20.6 to -12.2 dBm over the corners, and the iip3 row fails.

## Logic bench

The SAR logic has a command bench of its own, `logic` (`benches/logic.tcl`), which no analog corner bears on.
It builds a Verilator testbench (`benches/logic_bench.cpp`) and an Icarus reset test (`benches/logic_reset.sv`)
from `rtl/` and prints two figures. On this tree both are 0, and the bench takes about 7 s.

| figure | row | counts |
|---|---|---|
| `logic.failures` | logic_bench | failed checks of the Verilator testbench |
| `logic.unknown_outputs` | logic_reset | output bits that are X or Z in Icarus once reset has been asserted |

The testbench drives the d_cosim wrapper, so the vector order is checked along with the search. Its channel
model puts offset + 1 mV x (code - 64) on the output, and cmp is high when that lies above the comparator's
own offset (0, +0.3 or -0.45 LSB). We take the ideal answer from the threshold rule, the last code whose output
is not above the threshold, and check every decision against it. The offsets put the answer at each of the 128
codes and three codes beyond either end, and lie just either side of every threshold. The testbench also checks
1000000 in reset and over 500 clocks of held reset, all ones with cmp held low and all zeros with cmp held high,
done after exactly seven decisions, and a reset in either clock phase of a search. Registers start random in
Verilator (the same `--x-initial-edge` as the d_cosim library), and in Icarus every input and register starts X,
so both see what the reset leaves behind. The logic fault (`tests/faults/sar_done_early.patch`) raises done
one decision early and gives 3913 failures.

## Logic flow

The SAR logic (15 flip-flops) goes through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 with one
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
| cmp | arrives 0 to 5 ns after the falling edge of clk | the comparator decides while clk is low, resolves within 5 ns and holds its answer through the high half |
| rst_n | as cmp | it has no timing of its own, so recovery and removal each get about half a period |
| d[6:0], done | valid 2 ns after the rising edge, 10 fF load, no hold requirement | the DAC step must settle in the TIA before the next decision, and this leaves it over 10 ns of the 12.5 ns |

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
and `make layout-png` draws `doc/lna_layout.png`. `make flow` runs the flow script alone, outside its bench.
`make datasheet-data` runs the datasheet's sweeps and writes their tables in `doc/plots/`, and
`make datasheet-plots` draws the datasheet's plots from those tables (it needs matplotlib,
`python3 -m pip install matplotlib`).

`signoff` is the project's sign-off command, and the project needs it. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
`signoff/rxfe.limits.toml` and `signoff/lna.limits.toml` are locked copies of the specification's corners and
limits and are never edited here. The layout scripts are Tcl, except `layout/extblock.py` and
`layout/lna_png.py`, which use KLayout's Python module because KLayout has no Tcl interface.

## Layout of the repository

| folder | content |
|---|---|
| `cells/`, `xschem/` | the blocks |
| `layout/` | the Magic script of the LNA, its make rules, and the scripts that mark the resistors and draw the picture |
| `rtl/` | the SAR logic, its d_cosim wrapper and make rules |
| `flow/` | the OpenROAD flow script of the SAR logic, its flow configuration and SDC |
| `benches/` | ngspice decks for the benches in `signoff/`, the measurement scripts they source, the model bench and the logic bench |
| `signoff/` | the two sign-off configurations (`rxfe.toml` of kind models, `lna.toml` of kind analog), the locked limits and the pending list |
| `runs/` | the crossing, mismatch and datasheet runs (`runs/runs.mk`, `runs/datasheet.mk`, `runs/crossings.toml`) and their report script |
| `model/` | the Verilog-A model of the channel |
| `tests/` | measurement tests (`tests/run.tcl` on `tests/cases/`), the tests of the report script, of the model's fit (`tests/model_fit_test.tcl`), of the logic bench's result lines (`tests/logic_test.tcl`) and of the flow's parsing (`tests/flow_test.tcl`), and planted faults (`tests/faults/`) |
| `doc/` | the datasheet and its plots (`doc/plots/`), the design review, the crossing and mismatch records, the layout picture and the notes on design failures (`doc/notes/`) |
