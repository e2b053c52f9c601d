# Model terms moved when the comparator clocks stopped

## Seen

The model bench composes its third- and fifth-order terms from channel runs on `benches/conv.inc`: 30 ns of
settling, then a 40 ns window at the 10 MHz IF. Once done stopped both comparator clocks (7af435f), the CI run
read these terms against the CI run of 94e0860, where the clock ran through reception:

| corner | c3 before (1/V^2) | c3 after | IIP3 before (dBm) | IIP3 after |
|---|---|---|---|---|
| typical | -18.06 | -16.24 | -2.30 | -1.85 |
| slow_cold | -19.46 | -18.58 | -2.70 | -2.51 |
| slow_hot | -22.55 | -20.54 | -3.69 | -3.29 |
| fast_cold | -15.10 | -15.89 | -1.05 | -1.26 |

The model's gain, the path gain and the 1 dB points moved by 0.02 dB or less, and model_gain and
p1db_agreement still hold (0.019 to 0.068 dB, 1.019 to 1.037 dB).

## Cause

A 40 ns window holds 1.6 periods of the 40 MHz clock, so the comparator's kickback at each edge is not averaged
out of the IF fit. It adds a different share to each of the three levels that the odd terms are fitted from. The
comparator is the only part of conv.inc that the Q search changed in reception; the Q DAC pins now come through
1 kohm like the I DAC's and sit at the same code. A run with only the clock stopped was not made, so the kickback
is the likely cause, not a shown one.

## Fix

None needed: the stopped clock is how the channel receives. The conv bench itself now reads one whole IF period,
and the model's runs keep the 40 ns window, whose odd terms need no phase.
