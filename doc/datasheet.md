# rxfe datasheet

rxfe is a self-calibrating wideband zero-IF downconverter front end for IHP SG13G2 (sg13_lv devices). It takes
0.4 to 2.0 GHz at a 50 ohm input and delivers differential I and Q outputs at baseband, each with at least 20 dB
of voltage conversion gain. A noise-cancelling balun LNA drives source-degenerated transconductors for I and Q,
which feed four-switch passive mixers on a 25% four-phase LO. Each mixer works into the virtual ground of an
RC-feedback TIA on a two-stage Miller OTA. At start-up a 7-bit current DAC at each TIA input is set by a
successive-approximation search on the decisions of a StrongARM comparator on that TIA's output. Both searches
run on one clock and end together, and the LNA stays muted until they are done. Done also stops both
comparators' clocks, so nothing switches at 40 MHz during reception.

The SAR logic (`rtl/sar_cal.sv`) is delivered beside the analog channel and drives its code and done inputs.
The two IIP2 trim codes are static and are set for each part at test (see IIP2 below).

## Pins

The channel is the subcircuit `rxfe` in `cells/rxfe.spice`.

| pin | direction | function |
|---|---|---|
| rfin | input | RF input, 50 ohm, 0.4 to 2.0 GHz, AC-coupled inside the LNA |
| lo0, lo90, lo180, lo270 | input | four-phase LO, 25% duty, 0 to vdd (lo0 and lo180 drive the I mixer, lo90 and lo270 the Q mixer) |
| clk | input | calibration clock, 40 MHz, 0 to vdd (the comparators decide while it is low) |
| ibias | input | bias current, 100 uA into the pin |
| di6 to di0 | input | I offset DAC code from the SAR logic, di6 first. Mid-scale is 1000000, and a higher code steers more current into the I TIA input ifip |
| dq6 to dq0 | input | Q offset DAC code, the same way into the Q TIA input ifqp |
| done | input | from the SAR logic: low mutes the LNA and runs both comparator clocks, high enables the LNA and holds both comparators in precharge |
| cmpi, cmpq | output | comparator decisions, high when outip is above outin (outqp above outqn) at the last clock |
| ti5 to ti0, tq5 to tq0 | input | static IIP2 gate trim of the I and Q mixer, ti5 first, 100000 for none. A higher code raises the gate bias of the lop pair (lo0, lo90) against the lon pair by 2 mV a code |
| outip, outin | output | I output, differential, common mode near vdd/2 |
| outqp, outqn | output | Q output, differential, leading I by 90 degrees when the RF lies above the LO |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

The SAR logic has the ports below.

| port | direction | function |
|---|---|---|
| clk | input | taken from the I comparator's buffered clock (`xcmpi.clkbuf`), so logic and comparator see the same edge; it stops high while done is high |
| rst_n | input | asynchronous reset, active low, which parks both codes at 1000000 and clears done |
| cmpi, cmpq | input | comparator decisions |
| di[6:0], dq[6:0] | output | DAC codes |
| done | output | asserted after the seventh decision of both searches, then held |

## Operating conditions

| parameter | range |
|---|---|
| supply vdd | 1.08 to 1.32 V (1.2 V nominal) |
| temperature | -40 to 105 C |
| RF and LO frequency | 0.4 to 2.0 GHz |
| LO drive | rail to rail, 25% duty, from 50 ohm, edges of 50 ps or 6% of a period where that is shorter (30 ps at 2 GHz) |
| calibration clock | 40 MHz, 200 ps edges, from 50 ohm |
| bias current | 100 uA, from a source of 1 Mohm |
| external load on the outputs | none (the 15 fF output routes and both comparators are inside `rxfe`) |

Every figure is judged at the four locked corners of `signoff/rxfe.limits.toml`.

| corner | MOS | vdd (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.2 | 27 | typical |
| slow_cold | ss | 1.08 | -40 | wcs |
| slow_hot | ss | 1.08 | 105 | wcs |
| fast_cold | ff | 1.32 | -40 | bcs |

## Electrical characteristics

Each figure is marked with the netlist that made it and the run that it comes from. "Extracted" means the LNA
from its extracted layout (Magic, capacitance only, its identical unit fingers merged into instances with m) with
every other block as its schematic, which carries estimated wire loads. "Schematic" means every block as its
schematic. "Model" means the Verilog-A model.

| run | command | commit |
|---|---|---|
| CI | `.ci/run` on a clean clone with an empty HOME, unpinned on eight cores (`make test`, so `signoff run` on `signoff/lna.toml` and `signoff/rxfe.toml`) | 5a07fac |
| mismatch | `make mismatch`, the cal bench at slow_cold over 16 seeds (`doc/mismatch.md`) | 887b1d0 |
| crossings | `make crossings`, each block's shortest bench at the crossings of the ranges (`doc/crossings.md`) | 887b1d0 |
| sweep | `make datasheet-conv`, the conv bench at five LO frequencies and four corners, without mismatch | e70e84f (the circuits of 7af435f) |
| curves | `make datasheet-ac`, the lna bench at the four corners and the loop bench at typical and fast_cold, with their curves | 887b1d0 |
| two-tone | `make datasheet-model`, the model bench at typical, with its two-tone record | 25aecef (the circuits of 7af435f) |
| band | `make twotone`, the transistor two-tone at LO 0.4, 1.0 and 2.0 GHz and at the specification's tones, and the model bench, at the four corners (`doc/twotone.md`), four runs at a time | efde84d |
| iip2-search | `make iip2-search`, the iip2 bench's search at typical for the three fixed-seed samples and the channel without mismatch, at -40, 27 and 105 C (`doc/iip2_search.md`) | efde84d (the circuits of 5a07fac) |

Commits 887b1d0 and 94e0860 hold the channel before the Q search, with the Q DAC held at 1000000 and the
comparator clock running through reception. Commit 7af435f adds the Q search, the comparator clocks that stop at
done and the conv window of one IF period. The runs on the older commits are named as such wherever their
figures appear.

The worst corner is the one closest to the limit. Limits are the specification's unless marked as the
project's own.

| parameter | conditions | typical | worst corner | limit | netlist | run |
|---|---|---|---|---|---|---|
| conversion gain, I | LO 0.4 GHz, 10 MHz IF, -40 dBm | 27.42 dB | 26.93 dB (fast_cold) | at least 20 dB | extracted | CI |
| conversion gain, I | LO 1.0 GHz | 26.52 dB | 25.77 dB (slow_hot) | at least 20 dB | extracted | CI |
| conversion gain, I | LO 2.0 GHz | 24.33 dB | 22.64 dB (slow_hot) | at least 20 dB | extracted | CI |
| conversion gain, Q | LO 0.4 GHz | 27.41 dB | 26.93 dB (fast_cold) | at least 20 dB (the project's own) | extracted | CI |
| conversion gain, Q | LO 1.0 GHz | 26.51 dB | 25.76 dB (slow_hot) | at least 20 dB (the project's own) | extracted | CI |
| conversion gain, Q | LO 2.0 GHz | 24.33 dB | 22.64 dB (slow_hot) | at least 20 dB (the project's own) | extracted | CI |
| image rejection | LO 0.4 GHz, from Q against I over one IF period | 77.8 dB | 75.0 dB (slow_cold) | at least 30 dB (the project's own) | extracted | CI |
| image rejection | LO 1.0 GHz | 71.0 dB | 68.3 dB (slow_hot) | at least 30 dB (the project's own) | extracted | CI |
| image rejection | LO 2.0 GHz | 46.7 dB | 46.7 dB (typical) | at least 30 dB (the project's own) | extracted | CI |
| image rejection | LO 2.0 GHz, typical, 3 mismatch samples | 52.9, 34.9 and 34.6 dB | 34.6 dB (sample 3) | at least 30 dB (the project's own) | extracted | CI |
| LNA noise figure | highest over 0.4 to 2.0 GHz, both transconductor pairs as load | 3.59 dB | 4.27 dB (slow_hot) | at most 5.0 dB | extracted | CI |
| S11 | highest over 0.4 to 2.0 GHz | -8.06 dB | -7.84 dB (slow_hot) | at most -7 dB | extracted | CI |
| supply power | LO 2.0 GHz, whole channel, comparator clocks stopped | 26.43 mW | 32.81 mW (fast_cold), not judged | at most 36 mW | extracted | CI |
| TIA differential loop phase margin | mixer in one conducting phase | 61.8 deg | 58.7 deg (fast_cold) | at least 55 deg | extracted | CI |
| TIA common-mode loop phase margin | | 113.2 deg | 101.7 deg (fast_cold) | at least 45 deg | extracted | CI |
| transconductor drain common-mode loop phase margin | | 66.4 deg | 60.6 deg (fast_cold) | at least 45 deg | extracted | CI |
| TIA output common mode over vdd | 2 us after a 1 us supply ramp, and from outputs started at vdd | 0.529 | 0.496 (slow_cold) to 0.538 (fast_cold) | 0.4 to 0.6 | schematic | CI |
| transconductor drain common mode over vdd | the same two runs | 0.597 | 0.592 (slow_hot) | 0.45 to 0.75 | schematic | CI |
| residual offset after calibration, I | LO 1 GHz, -40 dBm tone at 1.040 GHz, 3 mismatch samples at slow_cold, slow_hot and fast_cold | not judged | -3.44 mV (fast_cold) | within 12 mV | extracted | CI |
| residual offset after calibration, Q | the same runs | not judged | -4.04 mV (slow_hot) | within 12 mV (the project's own) | extracted | CI |
| offset before trim, I and Q | code 1000000, the same runs | not judged | -37.9 mV (I, slow_cold), -48.2 mV (Q, slow_cold) | printed only | extracted | CI |
| search time | reset release to the common done, the same runs | not judged | 170.4 ns | at most 250 ns | extracted | CI |
| clock stop | after done, deepest dip of either buffered comparator clock or highest rise of its tail gate, the same runs | not judged | 36.6 mV (slow_hot) | at most 0.1 V (the project's own) | extracted | CI |
| comparator decision | 0.5 mV or less past its own offset, from the falling clock edge, the same corners and 3 samples | not judged | 2.69 ns (slow_cold) | at most 5 ns (the project's own) | schematic | CI |
| residual offset after calibration, I | slow_cold, 16 seeds, before the Q search | | within 4.36 mV | within 12 mV | extracted | mismatch |
| offset before trim, I | code 1000000, the same 16 seeds | | -38.0 mV, sigma 20.8 mV | printed only | extracted | mismatch |
| calibrate, then receive | LO 1 GHz, tone at 1.010 GHz from the start, I output | 26.52 dB | only typical is judged | at least 20 dB | extracted | CI |
| residual offset after that sequence, I | | -1.99 mV | -2.13 mV (slow_hot) | within 12 mV | extracted | CI |
| receive-ready time | done to the point after which both outputs stay within 1 mV of the fitted offset and tone | 95.4 ns | 135.2 ns (slow_cold) | at most 150 ns (the project's own) | extracted | CI |
| tone while muted | reset held, both codes at 1000000, worse of I and Q, against reception | -49.0 dB | -47.2 dB (slow_hot) | at most -30 dB (the project's own) | extracted | CI |
| drawn LNA noise figure | `signoff/lna.toml`, highest over 0.4 to 2.0 GHz, both transconductor pairs as load, Magic's netlist | 3.61 dB | 4.29 dB (slow_hot) | at most 5.0 dB | extracted | CI |

The conv bench settles for 30 ns and then reads gain, power and the balance over one whole IF period (100 ns).
The image rejection comes from the amplitude ratio g of Q to I and the phase error p of Q against I from
quadrature (its sign set by the side of the LO, positive when the outputs lie more than 90 degrees apart), as
10 log((1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2)). The balance behind each figure is given below.

| LO | corner | Q less I | phase error | image rejection |
|---|---|---|---|---|
| 0.4 GHz | typical | -0.002 dB | +0.002 deg | 77.8 dB |
| 0.4 GHz | slow_cold | +0.001 dB | +0.020 deg | 75.0 dB |
| 0.4 GHz | slow_hot | -0.001 dB | +0.011 deg | 78.6 dB |
| 0.4 GHz | fast_cold | -0.002 dB | -0.001 deg | 77.7 dB |
| 1.0 GHz | typical | -0.005 dB | -0.008 deg | 71.0 dB |
| 1.0 GHz | slow_cold | -0.005 dB | +0.015 deg | 69.5 dB |
| 1.0 GHz | slow_hot | -0.006 dB | +0.021 deg | 68.3 dB |
| 1.0 GHz | fast_cold | -0.005 dB | -0.016 deg | 69.4 dB |
| 2.0 GHz | typical | -0.003 dB | -0.532 deg | 46.7 dB |
| 2.0 GHz | slow_cold | -0.002 dB | -0.197 deg | 55.3 dB |
| 2.0 GHz | slow_hot | +0.002 dB | +0.111 deg | 60.2 dB |
| 2.0 GHz | fast_cold | +0.005 dB | +0.111 deg | 59.9 dB |
| 2.0 GHz | typical, sample 1 | +0.006 dB | -0.256 deg | 52.9 dB |
| 2.0 GHz | typical, sample 2 | -0.018 dB | -2.066 deg | 34.9 dB |
| 2.0 GHz | typical, sample 3 | +0.008 dB | +2.144 deg | 34.6 dB |

Without mismatch the phase error is largest at typical and 2.0 GHz, -0.53 deg or about 0.7 ps of the LO
period, against +0.08 deg there before the IIP2 trim's gate coupling (CI run of 7af435f), while the other corners
read -0.20 to +0.11 deg. Why the gate coupling moved typical alone was not run down. Before the trim the largest
was +0.57 deg at slow_cold, and a copy of the conv deck at 5 ps steps on gear with reltol 1e-4 read 0.46 deg there
(`signoff sim` at slow_cold and LO 2.0 GHz on the circuits of 7af435f, outside CI), so such figures are the
circuit's and not the time step's.

The residual offsets are read with the comparator clocks stopped, so they hold whatever the comparators saw
during the search and the outputs no longer carry, such as the mean of their kickback. The channel without
mismatch ends the chan sequence at -1.7 to -2.2 mV on I against -0.06 to -0.01 mV in the CI run of 94e0860, when
the clock ran through the late window too.

The cal and chan benches read offset and gain only from 150 ns after done, the receive-ready time that the
channel is allowed.

The lna benches sweep .ac and .noise in 20 MHz steps, so both band edges are points. S11 is highest at the
2.0 GHz end, and the noise figure at the 0.4 GHz end.

The noise figures are from .noise of the LNA with both transconductor pairs as its load, not of the clocked
channel. ngspice has no periodic noise analysis, so a noise figure of the whole channel with its mixers would be
an estimate from .noise and is not given here.

### Crossings of the ranges

The locked corners pair slow transistors with slow passives. At the crossings that the ranges allow
(`doc/crossings.md`, run crossings, extracted, before the Q search and with I figures only) the lowest conversion
gain is 21.26 dB (ss, 1.08 V, 105 C, bcs passives, LO 2.0 GHz), and the lowest TIA loop phase margin 55.4 deg
(ss, 1.08 V, -40 C, bcs passives, where Rf is lowest). The LNA noise figure at ss, 1.08 V, 105 C with bcs
passives was 5.02 dB in run crossings. With the LNA's 33 pF input capacitor and 2.7 kohm CS gate bias resistor it
reads 4.84 dB there (`signoff sim runs/crossings.toml lna --corner ss_hot_bcs` on 309bf2d, extracted,
`doc/notes/lna-nf-ss-hot-bcs.md`).

### Model

The Verilog-A model (`model/rxfe.va`) is composed by the model bench at each corner from block runs: the LNA's
gain and port resistance from .ac of the extracted LNA with both transconductor pairs as load, the gain of one
transconductor, mixer and TIA from a clocked run of that path behind the LNA's output impedance, and the pole
from .ac of the TIA. Its third- and fifth-order terms come from clocked channel runs on the conv deck with the LO
at 1 GHz. Its gain is compared with the conv deck's transistor gain at 1 GHz, and the transistors are run at the
model's own 1 dB point.

| parameter | conditions | typical | worst corner | limit | netlist | run |
|---|---|---|---|---|---|---|
| IIP3 | tones at 1005 and 1006 MHz, LO 1 GHz, worse side, at the level in the next table | -1.90 dBm | -3.45 dBm (slow_cold) | at least -10 dBm (stretch -6 dBm) | model | CI |
| input 1 dB compression point | LO 1 GHz, tone at 1.010 GHz | -13.61 dBm | -15.13 dBm (slow_hot); the model's 1 dB point lies above the transistors', and on transistors at slow_hot the channel compresses by more than 1 dB at -16 dBm, so the stretch row fails on transistors there | at least -16 dBm (stretch) | model | CI |
| model gain less the transistors' | LO 1 GHz, -40 dBm | +0.074 dB | +0.074 dB (typical and fast_cold) | within 1 dB | model against extracted | CI |
| compression at the model's 1 dB point | LO 1 GHz, tone at 1.010 GHz | withdrawn | withdrawn: the model bench reads 40 ns, under half an IF period, which understates the compression; over a whole IF period the transistors compress by well over 1 dB at the model's 1 dB point at slow_hot, so the row fails there | 0.9 to 1.1 dB (the project's own) | extracted | CI |

The composed gain is set beside the transistors' at each corner below. The LNA gain comes from .ac of the
extracted LNA, the path gain from one clocked transconductor, mixer and TIA, and their sum is the model's gain.
The channel gain is the conv deck's, a separate run of the whole channel with the extracted LNA.

| corner | LNA gain (dB) | path gain (dB) | model gain (dB) | channel gain, transistors (dB) | difference (dB) | two-tone level (dBm) | IIP3 (dBm) | 1 dB point (dBm) |
|---|---|---|---|---|---|---|---|---|
| typical | 17.159 | 9.431 | 26.589 | 26.515 | +0.074 | -40 | -1.90 | -13.61 |
| slow_cold | 17.619 | 8.823 | 26.439 | 26.375 | +0.064 | -40 | -3.45 | -14.56 |
| slow_hot | 16.379 | 9.448 | 25.825 | 25.769 | +0.056 | -40 | -3.41 | -15.13 |
| fast_cold | 17.780 | 8.775 | 26.553 | 26.479 | +0.074 | -35 | -1.54 | -12.30 |

All of these come from the model bench in run CI. The LNA gain is extracted, the path gain is transistors with
every block as its schematic, the channel gain is extracted, and IIP3 and the 1 dB point are the model's. With
the comparator clocks stopped the third-order term went from -18.06 to -16.24 per V^2 at typical and from -15.10
to -15.89 at fast_cold against the CI run of 94e0860, and the IIP3 moved by -0.21 (fast_cold) to +0.45 dB
(typical). The running comparator's kickback, which the model bench's 40 ns window after 30 ns of settling does
not average out, is the likely cause. It was not run down on its own
(`doc/notes/model-terms-comparator-kickback.md`).

### Linearity on transistors

The iip3 rows are read on the model, as the specification asks. The transistors are measured by the two-tone bench
(`benches/twotone.tcl`) in run band: two tones of -35 dBm each from 50 ohm, both DACs at 1000000 and done high,
so the comparator clocks are stopped, 200 ns of settling, then one least-squares fit of an offset, a ramp and
every line above the products over 400 ns. The band tones sit at LO + 22.5 and 30 MHz, which keeps both
third-order products (15 and 37.5 MHz) off IM2, off the tones' harmonics and off the lines of the 40 MHz clock
(`doc/notes/twotone-clock-lines.md`), which the fit still carries. Each side's IIP3 sets the product against its
own tone, and the worse side is the figure. All figures are extracted.

| corner | LO 0.4 GHz | LO 1.0 GHz | LO 2.0 GHz |
|---|---|---|---|
| typical | -2.48 dBm | -1.79 dBm | -0.18 dBm |
| slow_cold | -4.76 dBm | -3.48 dBm | +1.33 dBm, does not stand |
| slow_hot | -4.53 dBm | -4.00 dBm | -2.55 dBm |
| fast_cold | -1.93 dBm | -1.19 dBm | +0.46 dBm |

Every figure lies above the stretch row's -6 dBm, and the lowest is -4.76 dBm at slow_cold and 0.4 GHz, where
the open LO quarter is longest and the transconductor drains swing most (70 mV pp at -40 dBm in the conv run at
slow_cold and 0.4 GHz, against 10 mV pp at 2.0 GHz). Against run band on 7af435f, before the IIP2 trim, the
figures moved by -0.52 (slow_cold, 0.4 GHz) to +0.55 dB (typical, 2.0 GHz). At slow_cold each run also takes tones
of -29 dBm. At 0.4 and 1.0 GHz both products then rise 2.63 to 3.48 dB per dB, so those figures stand. At 2.0 GHz
the lower product is 2.0 uV at -35 dBm and rises 6.73 dB per dB, and the upper one falls, so that figure does not
stand. There the products lie at the simulation's own floor, as in the earlier runs
(`doc/notes/twotone-floor-2ghz.md`). `doc/twotone.md` has both sides, the gains, the slopes and the run times.

At LO 1 GHz the model's IIP3 is set beside the transistors at the specification's own tones, 1005 and 1006 MHz,
over a 1 us window, in the same run.

| corner | model | transistors, lower side | transistors, upper side | from the mean product | worse side less the model |
|---|---|---|---|---|---|
| typical | -1.90 dBm | -1.82 dBm | -1.48 dBm | -1.66 dBm | +0.08 dB |
| slow_cold | -3.45 dBm | -6.25 dBm | -4.26 dBm | -5.37 dBm | -2.80 dB, does not stand |
| slow_hot | -3.41 dBm | -3.76 dBm | -3.77 dBm | -3.77 dBm | -0.36 dB |
| fast_cold | -1.54 dBm | -0.75 dBm | -0.56 dBm | -0.66 dBm | +0.79 dB |

The one transistor figure under -6 dBm is the lower side at these tones at slow_cold. It does not stand: between
-35 and -29 dBm its product rises 2.28 dB per dB and the upper one 2.62, and at -29 dBm the worse side reads
-4.12 dBm, 0.67 dB under the model. A third-order product would rise 3 dB per dB, so at -35 dBm something other
than the circuit's third-order term adds to the lower product at 1 MHz spacing. As in the earlier runs it was not
found. A record at a second window length would tell a floor of the fit from the circuit, and was not run.

Apart from that figure the model reads up to 0.59 dB above the transistors' worse side (slow_hot, at LO + 22.5
and 30 MHz), and this is a limit of the model. The model is memoryless, so its two products are equal, and its
third-order term comes from single-tone compression, where the envelope does not move. On the transistors the
two sides differ by up to 2.1 dB in IIP3 at slow_cold, and the difference changes with the tone spacing. The
transconductor pairs are pseudo-differential, so their even-order current reaches the TIA inputs as common mode,
which follows the envelope and moves the switches' drive and the OTA's input pair with it
(`doc/notes/model-iip3-unequal-sides.md`). The transistors' worse side across the band meets the iip3 row
(-10 dBm) by 5.2 dB and the stretch row by 1.2 dB at slow_cold and 0.4 GHz, the lowest figure that stands.

### IIP2

IIP2 is read on transistors by the iip2 bench (`benches/iip2.tcl`): two tones of -25 dBm each from 50 ohm at
LO + 410 and 430 MHz, the LO at 1 GHz, the offset search run first under the tones, and the product at 20 MHz
referred to the input with the channel's gain at a 20 MHz IF. The figures are at the typical process and supply
for the three fixed-seed mismatch samples of the row, each at -40, 27 and 105 C, with the extracted LNA and the
other blocks as schematics. The trim codes are found at 27 C and kept at the other temperatures.

| sample, temperature | codes I, Q | IIP2 I before, after trim | IIP2 Q before, after trim | netlist | run |
|---|---|---|---|---|---|
| 1, 27 C | -14, 31 | +51.8, +51.9 dBm | +50.2, +53.9 dBm | extracted | iip2-search |
| 1, -40 C | | +44.2, **+46.5** dBm | +47.7, +59.6 dBm | extracted | iip2-search |
| 1, 105 C | | +60.0, +80.2 dBm | +55.0, +67.3 dBm | extracted | iip2-search |
| 2, 27 C | 24, 12 | +49.4, +54.8 dBm | +59.5, +53.3 dBm | extracted | iip2-search |
| 2, -40 C | | +47.4, +57.0 dBm | +61.7, +57.1 dBm | extracted | iip2-search |
| 2, 105 C | | +51.4, +56.8 dBm | +61.9, +68.9 dBm | extracted | iip2-search |
| 3, 27 C | 28, -21 | +50.7, +53.1 dBm | +50.5, +52.4 dBm | extracted | iip2-search |
| 3, -40 C | | +51.2, **+49.8** dBm | +44.5, **+48.3** dBm | extracted | iip2-search |
| 3, 105 C | | +51.3, +53.1 dBm | +51.7, +61.6 dBm | extracted | iip2-search |
| none, 27 C | -1, 0 | +86.6, +84.5 dBm | +82.5, +82.7 dBm | extracted | iip2-search |
| none, -40 C | | +80.2, +82.5 dBm | +80.7, +80.2 dBm | extracted | iip2-search |
| none, 105 C | | +83.2, +83.0 dBm | +85.3, +85.5 dBm | extracted | iip2-search |

Figures in bold miss the row. On sample 1 at 27 C the untrimmed product moves 2.07 dB per dB of tone level on I
and 1.92 on Q between -25 and -31 dBm. A record with no tones at sample 1's codes reads 22.3 dB under the
trimmed I product and 14.0 dB under the trimmed Q product, so the bench's own floor may move that Q figure by up
to 1.8 dB either way.

The iip2 row of the project asks for +50 dBm after trim at every sample and temperature. In run CI, at the
committed codes, the bench read the same figures as the search after trim, within 0.01 dB, at every sample and
temperature. The lowest is +46.51 dBm on sample 1's I output at -40 C, and samples 1 and 3 miss the row at
-40 C, so the row stands open in `signoff/pending`. The channel without mismatch reads +80 dBm or more at every
temperature, so the bench's floor lies 30 dB or more above the row. The gate trim widens one pair's conduction
window against the other's, and what it can't null is the part of the product that the LO edges' timing puts
across its direction (`doc/notes/iip2-mechanism.md`, `doc/notes/iip2-trim-gate-only.md`). Its step also grows
1.6 times from 27 to -40 C while the samples' products grow by other factors, so a code found at 27 C does not
hold the null at -40 C (`doc/notes/iip2-trim-temperature.md`). Codes that follow the temperature would mend it.

## Start-up and calibration

After the supply comes up the bias, the transconductor drain loops and the TIA common-mode loops settle on their
own. The startup bench ramps vdd from zero in 1 us and reads both common modes 2 us later, and again with the TIA
outputs started at vdd, which is the state that a PMOS input pair could otherwise stay in.

While rst_n is low both codes are 1000000 and done is low, so the LNA is muted and both comparators are clocked. Two small switches pull the CS and CG
gates to vss, while the LO, the transconductors, the mixers and the TIAs run as they do in reception. The channel
therefore settles to the offset that will stay, with the antenna connected but the received signal held out. In
the benches rst_n is released 30 ns after time zero with the LO and a -40 dBm tone already running.

The two searches take one bit per period of the 40 MHz clock, side by side. The logic samples both comparators
on the rising edge of the clock and sets the next bit of each code, and each TIA then settles for the high half of
the period (12.5 ns) before its comparator decides while the clock is low. A high decision (outip above outin, or
outqp above outqn) clears the bit under trial in that output's code. The first rising edge after reset release
takes the decisions on di6 and dq6, and done rises on the edge of the seventh decision, six clock periods later.
The codes then hold until the next reset. The search time therefore depends on where reset release falls in the
clock period. The benches release it 20 ns before a rising edge.

Done rises about 0.15 ns after a rising clock edge, while the clock is high, and from then on each comparator's
clock buffer holds its buffered clock high. The latches rest in precharge, the logic sees no more edges, and
nothing switches at 40 MHz during reception. In the cal runs the buffered clocks dip by at most 36.6 mV after
done, and the tail gates rise by at most 3.1 mV (run CI). A reset clears done at once, and the clocks then
follow clk again. If clk is low at that moment the buffered clock falls, which is no edge that the logic takes.

| event | time | run |
|---|---|---|
| rst_n rises, both codes 1000000, LNA muted | 0 | |
| first decisions (di6, dq6) | first rising clock edge, 20 ns in the benches | |
| done rises, LNA enabled, comparator clocks stopped | 170.4 ns after rst_n, the longest of the cal samples | CI |
| both outputs ready to receive | 95.4 ns after done at typical, 135.2 ns at slow_cold, 134.4 ns at slow_hot, 77.8 ns at fast_cold | CI |

When done rises the LNA gates come back to their bias and the LNA outputs step back to their reception level. Two
holds keep the outputs near that level while muted and each lets go only once its own device carries 60% of its
current again, so the transconductor gates see little of the release, and what reaches them decays in about
8 ns through their 0.375 pF coupling capacitors. The channel is ready to receive after the
receive-ready time, and a tone received while muted is held far below its level in reception (both in the table
of electrical characteristics).

## Curves

The curves below are made by `make datasheet-plots` (`doc/plots/plots.py`) from the small tables in `doc/plots/`,
which `make datasheet-data` collects from the runs named under each plot.

### Conversion gain and image rejection against LO frequency

![I conversion gain and image rejection against LO frequency at the four corners](plots/conv_gain.png)

Extracted. Run sweep: `signoff sim signoff/rxfe.toml conv --corner CORNER --at flo=F --samples 0 -j 1` for F of 0.4,
0.7, 1.0, 1.4 and 2.0 GHz at each corner, on an export of commit e70e84f (`doc/plots/conv_gain.csv`, which also
holds the Q gain and the power). The IF is 10 MHz and the tone -40 dBm, with both DACs at 1000000. The image
rejection is lowest at 2.0 GHz at every corner, and at slow_hot it stays above 85 dB up to 1.4 GHz.

### LNA noise figure and S11

![LNA noise figure and S11 against frequency at the four corners](plots/lna_nf_s11.png)

Extracted. Run curves: the lna bench at each corner (`doc/plots/lna_nf_s11.csv`). The noise figure is from .noise
of the LNA output with both transconductor pairs as load and the source resistor at 290 K.

### TIA differential loop gain

![TIA differential loop gain, magnitude and phase, at typical and fast_cold](plots/tia_loop.png)

Extracted. Run curves: the loop bench at typical and at fast_cold, the corner with the lowest phase margin
(`doc/plots/tia_loop.csv`). The loop is broken at the OTA outputs and the gain is found from voltage and current
injection (Tian's method), with the mixer in one conducting phase.

### Offset before and after trim

![output offset before and after trim over the mismatch seeds at slow_cold](plots/offset_trim.png)

Extracted. Run mismatch: the samples table of `doc/mismatch.md` (offset_before_mv and offset_mv, which the cal bench
prints, collected by `runs/report.tcl`). All 16 seeds ran.

### Two-tone output spectrum

![the model's differential output with two tones at 1005 and 1006 MHz](plots/twotone.png)

Model. Run two-tone: the model's record at typical (`doc/plots/twotone.csv`), two tones of -40 dBm each at 1005 and
1006 MHz with the LO at 1 GHz, fitted at every multiple of 1 MHz over exactly 2 us. The tones come out at 5 and
6 MHz at -22.68 dBV and the third-order products at 4 and 7 MHz at -98.98 and -98.99 dBV, 76.3 dB under
them. The other lines are the simulation's own floor.

### Layout

![LNA layout](lna_layout.png)

The LNA as drawn in Magic by `layout/lna.tcl` (`make layout-png`). The CS and CG devices and their replicas come from
one unit finger (2.5 um / 0.13 um) in one common-centroid array.
