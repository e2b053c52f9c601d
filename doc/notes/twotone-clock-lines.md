# Two-tone records: the comparator clock moves the IF tones

The first transistor two-tone (`benches/twotone.tcl` at commit beaf8b1) placed its tones at LO + 30
and 40 MHz, which puts IM3 at 20 and 50 MHz and IM2 at 10 MHz. At typical and LO 0.4 GHz it read an upper
product of 237 uV against 95 uV for the lower one, and the two sides swapped between corners.

## Cause

The comparator keeps clocking at 40 MHz after the search, and its input devices load the TIA outputs
differently in each half of the clock. That is a linear time-varying load: each IF tone comes out again at its
own frequency plus and minus every clock harmonic. A run with one tone at LO + 30 MHz (typical, LO 0.4 GHz, the
same deck with the second source at zero, reltol 1e-4) gave these lines beside the 144.3 mV tone:

| line (MHz) | origin | amplitude (uV) |
|---|---|---|
| 10 | 40 - 30 | 96 |
| 50 | 80 - 30 | 180 |
| 70 | 30 + 40 | 320 |
| 90 | 120 - 30 | 170 |
| 110 | 30 + 80 | 147 |
| 20, 60, 80, 100 | none | 1.4 to 4.9 |

The 50 MHz line lies exactly on the upper product 2 f2 - f1, and it grows 1 dB per dB of tone, so the upper
"product" was mostly the clock. The 10 MHz line lies on IM2, which matters for the IIP2 bench.

## Fix

The tones were moved so that no line of the form tone plus or minus a clock harmonic falls on a product. At
LO + 35 and 45 MHz (commit 4d57c1f, products at 25 and 55 MHz) the clock moved both tones to 5 MHz, one period of a 200 ns
window. The fitted ramp and the 5 MHz line then traded against each other: at slow_cold and 0.4 GHz the ramp
read 2.06 mV/us with the 5 MHz line in the fit and 0.06 mV/us without it, and the lower product moved from
133 to 108 uV with it (offline refits of one record).

The bench now places its tones at LO + 22.5 and 30 MHz over a 400 ns window after 200 ns of settling. IM3 lies at
15 and 37.5 MHz, IM2 at 7.5 MHz, and the clock lines at 10, 17.5, 50, 57.5, 62.5 and 70 MHz, all fitted. The
slowest line holds three periods, and every line lies on a 2.5 MHz grid. The comparator clocks stop after done
once the Q search lands, which takes these lines out of reception as well.
