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
transconductors, LO, mixers and TIAs run as in reception. A -40 dBm tone then reaches the output 46 to 50 dB down.
Two holds keep the LNA outputs near their reception level while muted, and each lets go only once its own device
carries 60% of its current again, so the transconductor gates see little of the release. The channel is ready to
receive 114 ns after done at typical and 152 to 156 ns at the slow corners (the receive-ready time, see
Results).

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

Every figure below comes from one run of `make test` (`.ci/run`, 29 minutes) on a clean clone of commit
72380c3, whose circuits and benches are those of this tree. Each bench ran at the four locked corners: typical
(tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C) and fast_cold (ff, 1.32 V,
-40 C). Every channel bench
simulates the extracted layout of the LNA (Magic, capacitance only) with the other blocks as schematics, and the
startup bench has no LNA. No figure comes from the model yet.

| row | limit | typical | worst of the four corners | LNA | bench |
|---|---|---|---|---|---|
| conversion gain, LO 0.4 / 1.0 / 2.0 GHz | at least 20 dB | 27.7 / 26.8 / 24.6 dB | 21.9 dB (slow_hot, 2.0 GHz) | extracted | `conv` |
| LNA noise figure, highest over 0.4 to 2.0 GHz | at most 5.0 dB | 3.74 dB | 4.40 dB (slow_hot) | extracted | `lna` |
| S11, highest over 0.4 to 2.0 GHz | at most -7 dB | -8.42 dB | -8.26 dB (slow_hot) | extracted | `lna` |
| TIA loop phase margin | at least 55 deg | 61.6 deg | 61.1 deg (fast_cold) | extracted | `loop` |
| TIA common-mode loop phase margin | at least 45 deg | 114 deg | 102 deg (fast_cold) | extracted | `loop` |
| transconductor drain loop phase margin | at least 45 deg | 67.5 deg | 62.7 deg (fast_cold) | extracted | `loop` |
| TIA output common mode over vdd after start-up | 0.4 to 0.6 | 0.529 | 0.496 (slow_cold) | none | `startup` |
| transconductor drain common mode over vdd | 0.45 to 0.75 | 0.597 | 0.592 (slow_hot) | none | `startup` |
| residual offset under a -40 dBm tone, 3 mismatch samples | within 12 mV | not a row corner | 2.77 mV (slow_hot) | extracted | `cal` |
| search time | at most 250 ns | not a row corner | 170.4 ns | extracted | `cal` |
| supply power, LO 2 GHz | at most 36 mW | 24.6 mW | only typical is a row | extracted | `conv` |
| calibrate under a tone at 1.010 GHz, then receive it | at least 20 dB | 26.8 dB | only typical is a row | extracted | `chan` |
| residual offset after that sequence | within 12 mV | 0.11 mV | 0.18 mV (slow_cold) | extracted | `chan` |
| receive-ready time after done | at most 150 ns | 114 ns | 156 ns (slow_hot), open | extracted | `chan` |
| tone while muted, against reception | at most -30 dB | -49.3 dB | -46.2 dB (slow_hot) | extracted | `chan` |

The drawn LNA itself (`signoff run signoff/lna.toml`, same run) passes DRC and LVS, and its noise figure with
both transconductor pairs as load is 4.40 dB at slow_hot. Its layout fault is caught by LVS.

Figures that the rows do not judge, from the same runs:

| figure | typical | worst of the four corners | LNA | bench |
|---|---|---|---|---|
| offset before trim (code 1000000), 3 mismatch samples | not run | 40.6 mV (slow_cold) | extracted | `cal` |
| comparator decision on 0.5 mV or less, with mismatch | not run | 2.87 ns (slow_hot) | extracted | `cal` |
| receive-ready time in cal (40 MHz IF) | not run | 132 ns (slow_cold) | extracted | `cal` |
| smallest vdd less a mirror-set NMOS gate | 0.446 V | 0.261 V (slow_cold) | extracted | `loop` |
| I and Q TIA input common mode | 0.366 V, 0.366 V | 0.292 V, 0.292 V (slow_hot) | extracted | `loop` |
| transconductor drain swing at -40 dBm, LO 0.4 GHz | 72 mV pp | 86 mV pp (fast_cold) | extracted | `conv` |
| LNA differential voltage gain at 1 GHz | 16.8 dB | 16.0 dB (slow_hot) | extracted | `lna` |

At the crossings of the ranges (`doc/crossings.md`) the lowest conversion gain is 21.0 dB (ss, 1.08 V, 105 C, bcs
passives, LO 2 GHz), and the noise figure there is 5.01 dB, which stands in `signoff/pending`. Over 16 mismatch
samples at slow_cold (`doc/mismatch.md`) the residual offset stays within 2.9 mV.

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

A bench run is `signoff sim signoff/rxfe.toml BENCH --corner CORNER` on this tree. The model rows (iip3,
model_gain and the stretch rows) and the logic's flow stand in `signoff/pending`, with the receive-ready time
and the crossing noise figure.

## Using it

Set-up: the EDA tools (ngspice 45, xschem, Magic, KLayout with its Python module, Verilator, Icarus Verilog, Tcl) and the
`signoff` command are on the machine, and `PDK_ROOT` points at the kits (`/opt/pdk` by default).

    make sim           # main job: the chan bench at the typical corner (calibrate under a tone, then receive)
    make logic-bench   # the SAR logic's Verilator testbench and Icarus reset test
    make test          # build, the measurement tests, then `signoff run` on signoff/lna.toml and signoff/rxfe.toml, and the pending list

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the ranges and writes
`doc/crossings.md`, `make mismatch` runs the cal bench at slow_cold over 16 seeds and writes `doc/mismatch.md`,
and `make layout-png` draws `doc/lna_layout.png`.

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
| `benches/` | ngspice decks, one for each bench in `signoff/`, the measurement scripts they source, and the logic bench |
| `signoff/` | the two sign-off configurations (`rxfe.toml` of kind models, `lna.toml` of kind analog), the locked limits and the pending list |
| `runs/` | the crossing and mismatch runs (`runs/runs.mk`, `runs/crossings.toml`) and their report script |
| `tests/` | measurement tests (`tests/run.tcl` on `tests/cases/`), the tests of the report script and of the logic bench's result lines, and planted faults (`tests/faults/`) |
| `doc/` | the design review, the crossing and mismatch records, the layout picture and the notes on design failures (`doc/notes/`) |
