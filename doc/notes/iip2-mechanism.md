# What sets the IIP2 product

These are design runs outside CI, made before the trim was chosen, on the channel of 296715f (old LNA, switch
gates driven straight from the LO buffers) with the IIP2 bench of dcd78dc in its study form (`runs/iip2.toml`,
bench `iip2_study`, extracted LNA). Each run is

    signoff sim runs/iip2.toml iip2_study --corner typical --at temperature=27 [--at NAME=VALUE] -j 1

with two tones of -25 dBm at LO + 410 and 430 MHz, the LO at 1 GHz, and the offset search run first under the
tones, as at start-up. The product at 20 MHz is fitted over 360 to 560 ns on both outputs, beside an offset, a
ramp and every intermodulation line of the tones up to third order around each LO harmonic, and referred to the
input with the channel's gain at a 20 MHz IF from a run of its own (26.09 dB on the nominal channel). At 26.1 dB a
product of 20 uV is +60 dBm and 63 uV is +50 dBm.

## The bench's floor

| run (nominal channel) | `--at` | product I, Q (uV) | IIP2 I, Q (dBm) |
|---|---|---|---|
| trapezoidal rule, reltol 1e-3, trtol 20, 20 ps (the channel benches' settings) | | 1.46, 0.81 | +83.4, +88.4 |
| the same at 10 ps | `step=10e-12` | 0.89, 0.91 | +87.6, +87.5 |
| reltol 1e-5, trtol 7 | `reltol=1e-5 trtol=7` | 1.18, 1.68 | +85.2, +82.1 |
| reltol 1e-4, trtol 7 | `reltol=1e-4 trtol=7` | 5.00, 0.37 | +72.7, +95.4 |
| no tones, the same settling and window | `level_dbm=-200` | 0.92, 0.20 | |

The floor sits near 1 uV, +82 dBm or more, which is over 20 dB above both +50 and +60 dBm, so the channel
benches' settings serve. They agree with reltol 1e-5 within 0.9 uV, while reltol 1e-4 with trtol 7 reads 5 uV on
I, the only run that departs from the others, and takes twice the CPU. The record with no tones reads as much as the nominal channel with them: what is left
at 20 MHz is the settling after the offset search, not the tones.

## Offsets one device at a time

Each offset sits on one device of the nominal channel, so every product below is that device's doing.

| offset | `--at` | product I, Q (uV) | IIP2 I, Q (dBm) |
|---|---|---|---|
| 5 mV on one I transconductor gate | `gm_gate=5e-3` | 1.22, 0.86 | +84.9, +88.0 |
| 5 mV on one I TIA input | `tia_input=5e-3` | 34.85, 4.06 | +55.8, +74.5 |
| 5 mV on both lo0 switch gates | `gate0=5e-3` | 5.39, 5.09 | +72.0, +72.5 |
| 5 mV on both lo90 switch gates | `gate90=5e-3` | 6.43, 4.27 | +70.5, +74.1 |
| 5 mV on both lo180 switch gates | `gate180=5e-3` | 3.10, 7.33 | +76.8, +69.4 |
| 5 mV on both lo270 switch gates | `gate270=5e-3` | 6.29, 4.67 | +70.7, +73.3 |
| lo0 late by 1 ps, both edges | `delay0=1e-12` | 29.82, 29.43 | +57.2, +57.3 |
| lo90 late by 1 ps | `delay90=1e-12` | 29.89, 29.89 | +57.1, +57.1 |
| lo180 late by 1 ps | `delay180=1e-12` | 29.06, 28.12 | +57.4, +57.7 |
| lo270 late by 1 ps | `delay270=1e-12` | 29.10, 30.16 | +57.4, +57.1 |
| the rising edge of lo0 late by 1 ps | `rise0=1e-12` | 3.23, 28.93 | |
| the rising edge of lo90 late by 1 ps | `rise90=1e-12` | 29.59, 2.86 | |
| the rising edge of lo180 late by 1 ps | `rise180=1e-12` | 4.42, 27.86 | |
| the rising edge of lo270 late by 1 ps | `rise270=1e-12` | 27.64, 4.80 | |

The rising-edge runs were fitted from their records; their gain runs did not run, so they give no IIP2.

The LO edges set the product. One picosecond on one edge moves it by about 30 uV, and the edges at the ends of
each quarter act on the output whose quarter begins or ends there: the rising edge of lo0, where the Q mixer's
lon quarter ends, moves the Q product, and its falling edge, where the Q mixer's lop quarter begins, moves the I
product. A delay of a whole phase moves both outputs, and the delays of lo0 and lo180 act against each other, so
only the skew within each mixer counts. The TIA input comes next (7 uV a millivolt), then the switch gates (about
1 uV a millivolt), and the transconductor gates do nothing measurable. The three fixed-seed samples at 27 C
(`--samples 3` on the same bench) read:

| sample | product I, Q (uV) | phase I, Q (deg) | IIP2 I, Q (dBm) |
|---|---|---|---|
| 1 | 23.37, 102.50 | +32, +95 | +59.2, +46.4 |
| 2 | 35.79, 29.36 | +49, -114 | +55.5, +57.2 |
| 3 | 20.49, 76.54 | -64, +108 | +60.3, +48.9 |

A short transient of each sample (the same deck with no tones, the 0.6 V crossings of the four buffer outputs)
put its LO edges 0.1 to 1.8 ps from the nominal channel's, enough for products of 30 to 100 uV. The Q products
of samples 1 and 3 lie within 17 degrees of the line of a rising edge of lo0, and two samples miss +50 dBm on Q
before any trim.

## What this means for the trim

A trim of the gate bias of each mixer's lop pair against its lon pair moves the conduction window's two edges
the opposite ways, by its step over the gate's slew, so it acts on the edges that set the product, but weakly:
about 1 uV a millivolt, against 30 uV a picosecond. It takes some 50 mV to null a sample's product, and each
mixer's trim moves both outputs along one line each, so two trims can null at most the part of the two products
that lies along those lines. A least-squares fit of the gate and delay sensitivities above to the three samples
predicted this:

| trims | worst IIP2 of the three samples after trim, predicted (dBm) |
|---|---|
| gate bias of lop against lon in each mixer (2 codes) | +55.8 |
| delay of lop against lon in each mixer (2 codes) | +53.6 |
| both (4 codes) | nulled, in the linear model |

The trim is built as the gate bias of lop against lon in each mixer, with a range of 64 mV in 2 mV steps
(`cells/gtrim.spice`). On the built channel it reaches +51.9 to +56.7 dBm at 27 C and misses +50 dBm at -40 C on
two samples (`doc/notes/iip2-trim-gate-only.md`). The delay trim that the fit favoured was tried next, as a skew
of each mixer's lop against its lon LO line, and did worse, because the product does not follow the skew linearly
(`doc/notes/iip2-trim-skew.md`).

## Two facts about the simulator met on the way

A temperature set with `option temp=105` inside a control section holds until the next `reset`, which returns
to the deck's `.temp`. So each record writes its temperature into its own deck with `.temp`, after the header's,
and the last one counts. Each record is its own ngspice run, and the header's fixed seed draws the same mismatch
in every one of them.

Turning off one block's mismatch with `mm_ok=0` does not isolate its share, because the kit's models then skip
that device's random draws and every later device takes a different one, so the sample changes as a whole.
