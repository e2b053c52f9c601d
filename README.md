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
transconductors, LO, mixers and TIAs run as in reception. A -40 dBm tone then reaches the output about 44 dB down.
Two holds keep the LNA outputs near their reception level while muted, and each lets go only once its own device
carries 60% of its current again, so the transconductor gates see little of the release. The channel is ready to
receive about 115 ns after done at typical and about 150 ns at the slow corners (the receive-ready time, see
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

Every figure below comes from the schematic (no block is drawn yet), from one `signoff sim` run of the named
bench at each corner: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 105 C)
and fast_cold (ff, 1.32 V, -40 C). No figure comes from the model or an extracted layout yet. The sign-off
status of every row is printed by `make test`.

| row | limit | typical | worst of the four corners | bench run |
|---|---|---|---|---|
| conversion gain, LO 0.4 / 1.0 / 2.0 GHz | at least 20 dB | 26.4 / 25.7 / 23.7 dB | 20.8 dB (slow_hot, 2.0 GHz) | `conv` |
| LNA noise figure, highest over 0.4 to 2.0 GHz | at most 5.0 dB | 3.45 dB | 4.12 dB (slow_hot) | `lna` |
| S11, highest over 0.4 to 2.0 GHz | at most -7 dB | -8.68 dB | -8.45 dB (slow_hot) | `lna` |
| TIA loop phase margin | at least 55 deg | 63.3 deg | 62.9 deg (fast_cold) | `loop` |
| TIA common-mode loop phase margin | at least 45 deg | 113 deg | 102 deg (fast_cold) | `loop` |
| transconductor drain loop phase margin | at least 45 deg | 65.5 deg | 60.9 deg (fast_cold) | `loop` |
| TIA output common mode over vdd after start-up | 0.4 to 0.6 | 0.529 | 0.495 (slow_cold) | `startup` |
| transconductor drain common mode over vdd | 0.45 to 0.75 | 0.597 | 0.591 (slow_hot) | `startup` |
| residual offset, 3 mismatch samples | within 12 mV | not a row corner | -1.80 mV (fast_cold) | `cal` |
| search time | at most 250 ns | 170.4 ns | 170.4 ns | `cal` |
| supply power, LO 2 GHz | at most 36 mW | 22.8 mW | only typical is a row | `conv` |
| calibrate, then receive at 1.010 GHz | at least 20 dB | 25.7 dB | only typical is a row | `chan` |
| residual offset after that sequence | within 12 mV | -2.01 mV | -2.11 mV (slow_hot) | `chan` |

Figures that the rows do not judge, from the same runs:

| figure | typical | worst of the four corners | bench run |
|---|---|---|---|
| offset before trim (code 1000000), 3 mismatch samples | not run | 30.4 mV (slow_cold) | `cal` |
| comparator decision on 0.5 mV or less, with mismatch | not run | 2.71 ns (slow_cold) | `cal` |
| smallest vdd less a mirror-set NMOS gate | 0.445 V | 0.287 V (slow_cold) | `loop` |
| transconductor drain swing at -40 dBm, LO 0.4 GHz | 74 mV pp | 89 mV pp (fast_cold) | `conv` |
| LNA differential voltage gain at 1 GHz | 17.0 dB | 16.3 dB (slow_hot) | `lna` |

A bench run is `signoff sim signoff/rxfe.toml BENCH --corner CORNER` on this tree. The model rows (iip3,
model_gain and the stretch rows), the logic's own bench, reset test and flow, and the drawn LNA are not built
yet and stand in `signoff/pending`.

## Using it

Set-up: the EDA tools (ngspice 45, xschem, Magic, KLayout with its Python module, Verilator, Tcl) and the
`signoff` command are on the machine, and `PDK_ROOT` points at the kits (`/opt/pdk` by default).

    make sim     # main job: the chan bench at the typical corner (calibrate under a tone, then receive)
    make test    # build, the measurement tests, then `signoff run` on signoff/lna.toml and signoff/rxfe.toml, and the pending list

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
| `benches/` | ngspice decks, one for each bench in `signoff/`, and the measurement scripts they source |
| `signoff/` | the two sign-off configurations (`rxfe.toml` of kind models, `lna.toml` of kind analog), the locked limits and the pending list |
| `runs/` | the crossing and mismatch runs (`runs/runs.mk`, `runs/crossings.toml`) and their report script |
| `tests/` | measurement tests (`tests/run.tcl` on `tests/cases/`), the report script's tests and planted faults (`tests/faults/`) |
| `doc/` | the design review, the crossing and mismatch records, the layout picture and the notes on design failures (`doc/notes/`) |
