# Why a trim found at 27 C misses at -40 C

With the gate trim, samples 1 and 2 miss +50 dBm at -40 C only (`doc/notes/iip2-trim-gate-only.md`). Their
untrimmed products grow at cold (sample 1's I from 55 uV at 27 C to 131 uV at -40 C in the search of 525e645). Study runs on the channel of
5f8293c (gate trim, codes at zero, extracted LNA, typical process and supply) looked for the cause.

| run | `--at` | product I, Q (uV) | IIP2 I, Q (dBm) |
|---|---|---|---|
| no mismatch, lo0 late by 1 ps, 27 C | `--samples 0 --at temperature=27 --at delay0=1e-12` | 25.6, 24.6 | +58.5, +58.8 |
| no mismatch, lo0 late by 1 ps, -40 C | `--samples 0 --at temperature=-40 --at delay0=1e-12` | 29.4, 25.7 | +57.1, +58.3 |
| no mismatch, 5 mV on one I TIA input, 27 C | `--samples 0 --at temperature=27 --at tia_input=5e-3` | 38.7, 2.4 | +54.9, +79.2 |
| no mismatch, 5 mV on one I TIA input, -40 C | `--samples 0 --at temperature=-40 --at tia_input=5e-3` | 44.7, 1.7 | +53.5, +82.0 |
| no mismatch, the I mixer's lop pair 10 mV above its lon pair (the trim's direction), 27 C | `--samples 0 --at temperature=27 --at mode_a=10e-3` | 11.5 at -149 deg, 1.7 | +65.4, +82.2 |
| no mismatch, the same, -40 C | `--samples 0 --at temperature=-40 --at mode_a=10e-3` | 18.7 at -145 deg, 0.7 | +61.1, +89.0 |
| sample 1, -40 C, no shift (search of 525e645) | | | +44.2, +47.7 |
| sample 1, -40 C, all switch gates 60 mV higher | `--samples 2 --at temperature=-40 --at gate0=0.06` (and gate90, gate180, gate270) | 94.7, 87.8 | +47.1, +47.7 |
| sample 2, -40 C, no shift (search of 525e645) | | | +47.4, +61.7 |
| sample 2, -40 C, all switch gates 60 mV higher | the same run | 96.8, 23.0 | +46.9, +59.4 |

Each run is `signoff sim runs/iip2.toml iip2_study --corner typical ... -j 2` (the two tones of -25 dBm at LO + 410
and 430 MHz, LO 1 GHz). The shifted copy (`iip2study::shifted`) holds the same devices in the same order, with a
source in each switch gate; that each mismatch draw lands on the same device as in the unshifted channel was not
checked.

Cause: the product's sensitivity to the LO timing and to a TIA input is nearly the same at -40 C as at 27 C (29
against 26 uV a picosecond, 45 against 39 uV for 5 mV), while the gate trim's own step grows 1.6 times at cold
with its phase kept within 4 degrees, likely because the switches turn on higher up the gate's edge at cold (not
run down). Raising every switch gate by 60 mV at -40 C, which gives back the drive that the
higher threshold takes, leaves both samples under +50 dBm, so the window's drive alone is not what grows the
samples' products. The samples' products are sums of several mismatches whose sensitivities change with
temperature by 1.15 to 1.6 times, and the code found at 27 C, which nulls their sum there, grows by 1.6 times
at -40 C while the sum grows by a different factor in a different direction. A single static code of this trim
can't hold a null across -40 to 105 C. Plain ngspice transients outside the project's benches, one LO buffer into its mixer's
gate coupling at tt and 1.2 V with 10 mV on one buffer device's gate at a time, moved the buffer's edges by 0.48
to 0.86 ps at -40 C against 0.47 to 0.82 ps at 27 C, so the buffers' edges grow no more sensitive to a
threshold offset at cold.

Fix, not yet built: codes that follow the temperature, as receivers whose IIP2 must hold over temperature do, a
code table read at two or three temperatures at test and chosen on the part by a temperature sensor, or an IIP2
calibration on the part at start-up against a test tone. A further static knob (a trim of the OTA's input offset,
about 7 uV a millivolt of TIA input on its own output, `doc/notes/iip2-mechanism.md`) would add a direction at
27 C but would not change how the code's effect and the product part at cold.
