# Two-tone at LO 2.0 GHz: a line under the products that does not move with the tones

The slope check of the two-tone bench (`benches/twotone.tcl`, `make twotone` on 94e0860, extracted LNA) fails at
slow_cold and LO 2.0 GHz. Between -35 and -29 dBm a tone the lower product rises 2.04 dB per dB and the upper one
falls 0.21 dB per dB, where third order rises 3. Runs of the same bench at slow_cold and LO 2.0 GHz with one
setting changed by `--at` (or, where marked, in a trial copy of the tree), outside CI:

| run | level (dBm) | lower product (uV) | upper product (uV) | IM2 (uV) | worse side (dBm) |
|---|---|---|---|---|---|
| nominal, first record | -35 | 79.25 | 27.44 | 43.61 | -5.02 |
| nominal, second record | -29 | 323.9 | 23.70 | 37.13 | -2.15 |
| lower level | -41 | 37.7 | 32.7 | 45 | -10.78 |
| tones of -100 dBm | -100 | 1.27 | 2.36 | 1.81 | |
| step 10 ps (`step=1e-11`) | -35 | 79.37 | 27.68 | 43.22 | -5.02 |
| trtol 1 (`trtol=1`) | -35 | 77.97 | 26.91 | 43.48 | -4.95 |
| tones rising over 100 ns (trial copy) | -35 | 79.61 | 27.74 | 42.84 | -5.04 |
| settling 400 ns (`settle=4e-7`) | -35 | 63.56 | 25.33 | 59.14 | -4.06 |
| settling 1 us (`settle=1e-6`) | -35 | 60.70 | 21.76 | 41.90 | -3.86 |
| tones of -100 dBm, settling 1 us | -100 | 1.23 | 2.17 | 1.75 | |
| comparator clock held low (trial copy) | -35 | 53.25 | 8.24 | 4.06 | -3.30 |
| the same, second record | -29 | 299.6 | 20.79 | 15.88 | -1.81 |

The tones already start with the LO, at t = 0. reltol 1e-5 and 3e-5 stopped at the operating point (timestep too
small on node ibias), so the tolerance was tried through trtol. The runs at 10 ps, trtol 1, a slow onset and 1 us
of settling were stopped after their first record, and the run with 400 ns of settling hit the bench's 60-minute
time-out in its second.

## What it is

The line is not the simulator's: a step half as long, a truncation tolerance seven times tighter and a slow onset
each leave all three lines within 0.2 dB. Nor is it the channel settling from its own start, since with tones of
-100 dBm the three lines read 1.3 to 2.4 uV. It needs the tones, but from -41 to -29 dBm the upper product and IM2
stay between 24 and 45 uV, where a product of second or third order would rise 24 or 36 dB. IM2 shows it best. At
LO 2.0 GHz it reads 34 to 49 uV at every corner (typical 34.2, slow_hot 48.7, slow_cold 43.6 uV), where LO 0.4 and
1.0 GHz read 5 to 8 uV at slow_cold. So every 2.0 GHz figure carries a line of about 30 to 45 uV on each product,
and only slow_cold, which reads the slope, shows it.

The comparator makes it. The bench holds done high and the DAC at 1000000, but the 40 MHz clock keeps running, as
it does in the channel today, and the comparator decides on the TIA outputs, which carry the tones. Its decisions
are a hard-limited copy of the tones, sampled at 40 MHz (where the tones alias to 17.5 and 10 MHz), and its
kickback onto the TIA outputs is of fixed size, so it carries lines at every intermodulation frequency whose size
hardly moves with the tones. In a trial copy with the clock held low, IM2 fell from 43.6 to 4.06 uV and then rose
1.98 dB per dB, and the upper product fell from 27.4 to 8.24 uV. At LO 0.4 and 1.0 GHz the line is smaller (IM2 of
5 to 15 uV, rising 1.6 and 0.3 dB per dB at slow_cold), and why it is larger at 2.0 GHz was not run down. With the
clock held, the products still rise 2.50 and 1.34 dB per dB, so a second, smaller line of 10 to 20 uV, or a
fifth-order share, remains on them; that was not run down either.

## Bound

If the line is about 30 uV on each product at -35 dBm, in any phase, the lower product of slow_cold at 2.0 GHz
lies between 49 and 109 uV, so its IIP3 lies between -6.7 and -2.2 dBm. At -29 dBm, where the line is a tenth of
the product, the lower side reads -2.15 dBm. The upper side reads -0.65 dBm or more at both levels. The band table
keeps -5.02 dBm, marked as not standing.

## What was done

Longer settling (400 ns and 1 us), a shorter step, a tighter trtol and a slow onset were tried, and none brings
IM2 under 40 uV; tones that start with the LO are the bench's own setting. Holding the comparator clock lowers it
most, and the channel will do so itself once the comparator clocks stop at done (T2, built with the Q search). The
bench keeps the clock running, since that is the channel as it stands, and its figure at slow_cold and 2.0 GHz
stays marked as not standing. At the specification's tones (1005 and 1006 MHz, LO 1 GHz) slow_cold does not stand
either: between -35 and -29 dBm the lower product rises 4.15 dB per dB and the upper one 2.71, and IM2 rises
0.6 dB per dB (53.3 to 81.5 uV). There the comparator is not the cause. The same trial copy with the clock held
low, at the specification's tones:

| run | level (dBm) | lower product (uV) | upper product (uV) | IM2 (uV) | worse side (dBm) |
|---|---|---|---|---|---|
| nominal (rerun on a7dfbd3), first record | -35 | 34.63 | 118.2 | 53.33 | -4.53 |
| nominal, second record | -29 | 607.3 | 767.1 | 81.52 | -3.68 |
| comparator clock held low | -35 | 38.78 | 115.9 | 59.91 | -4.45 |
| the same, second record | -29 | 593.3 | 753.2 | 114.0 | -3.60 |

With the clock held the products still rise 3.95 and 2.71 dB per dB, and IM2 0.93. What bends the slope at a 1 MHz
spacing was not found.

The line is also a fault of the channel as it stands, not only of the bench: with the comparator clocking during
reception, two tones of -35 dBm leave about 30 to 45 uV at each intermodulation frequency of the output at
LO 2.0 GHz, 2 to 3 uV at the input. The gated comparator clocks of the Q search remove its source.

## With the comparator clocks stopped

On 7af435f done stops both comparator clocks, and the two-tone bench holds done high, so no comparator switches
during its records (`make twotone`, extracted LNA). At LO 2.0 GHz and -35 dBm:

| corner | IM2 on 94e0860 (uV) | IM2 on 7af435f (uV) | IIP3 on 94e0860 (dBm) | IIP3 on 7af435f (dBm) |
|---|---|---|---|---|
| typical | 30 to 45 | 1.24 | -5.29 | -0.73 |
| slow_cold | 43.6 | 7.91 | -5.02, does not stand | -3.30, does not stand |
| slow_hot | 30 to 45 | 0.38 | -5.60 | -2.61 |
| fast_cold | 30 to 45 | 1.11 | -3.26 | 0.73 |

The line has gone with its source. At slow_cold the products now rise 2.51 and 1.09 dB per dB, close to the
2.50 and 1.34 that the trial with the clock held low read, and the upper product is 9.7 uV at -35 dBm. That
smaller residual was not run down, so the figure still does not stand. At the specification's tones the slope
stays bent (4.05 and 2.70 dB per dB, IM2 53.6 uV at -35 dBm), as the held-clock trial had shown.
