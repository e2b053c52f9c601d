# Model IIP3 above the transistors' worse side

At the specification's tones (1005 and 1006 MHz, LO 1 GHz, -35 dBm each) the transistors' two third-order
products are unequal, and the worse side lies 0.47 to 1.83 dB under the model's IIP3 (`make twotone` on
94e0860, `doc/twotone.md`, extracted LNA):

| corner | model | lower side | upper side | worse side less the model |
|---|---|---|---|---|
| typical | -2.30 dBm | -2.03 dBm | -2.77 dBm | -0.47 dB |
| slow_cold | -2.70 dBm | 0.81 dBm | -4.53 dBm | -1.83 dB |
| slow_hot | -3.69 dBm | -4.44 dBm | -4.87 dBm | -1.18 dB |
| fast_cold | -1.05 dBm | -1.02 dBm | -2.21 dBm | -1.16 dB |

At slow_cold the run also read tones of -29 dBm, and the products rose 4.15 and 2.71 dB per dB, so the slow_cold
sides do not stand on their slope; at -29 dBm they read -2.65 and -3.68 dBm, 0.98 dB under the model
(`doc/notes/twotone-floor-2ghz.md`).

## Cause

The model is memoryless. Its two products are always equal, and its third-order term comes from single-tone
compression in the conv deck, where the envelope stands still. Unequal sides need memory at the envelope
frequency: a second-order term whose response at the tone spacing has a phase, mixed back with the tones. The
sides also move with the spacing. At typical the worse side reads -2.77 dBm at 1 MHz and -1.76 dBm at 7.5 MHz.

The transconductor pairs are pseudo-differential, so their even-order current leaves as common mode, through
the mixer and into the TIA inputs. A run at typical with tones at LO + 22.5 and 30 MHz that also recorded the
inner nodes (the bench's deck with more saves, outside CI) read these envelope lines at 7.5 MHz:

| node pair | common mode at 7.5 MHz | difference at 7.5 MHz |
|---|---|---|
| LNA outputs | 215 uV | 104 uV |
| transconductor gates | 106 uV | 32 uV |
| transconductor drains | 379 uV | 157 uV |
| mixer inputs | 490 uV | 13 uV |
| TIA inputs | 476 uV | 0.3 uV |
| TIA outputs | 170 uV | 22 uV |

The TIA input common mode is held only by the sinks and the common-mode capacitors, so it follows the envelope,
and with it move the switches' drive and the OTA's input pair. Trial copies of the tree, each with one change,
ran the same two-tone:

| change (trial only) | corner, tones | lower product | upper product | sides apart |
|---|---|---|---|---|
| none | typical, LO + 22.5 and 30 MHz | 59.4 uV | 36.6 uV | 4.2 dB |
| transconductor gate coupling capacitors 10 times larger | the same | 77.3 uV | 48.5 uV | 4.0 dB |
| CG gate hold capacitor of the LNA 10 times larger | the same | 63.0 uV | 40.9 uV | 3.7 dB |
| TIA input common-mode capacitors 10 times larger | the same | 61.7 uV | 48.1 uV | 2.2 dB |
| none | slow_cold, 1005 and 1006 MHz | 34.6 uV | 118.2 uV | 10.6 dB |
| TIA input common-mode capacitors 10 times larger | the same | 46.6 uV | 108.5 uV | 7.3 dB |

The TIA input common mode carries about half of the difference between the sides. The rest comes through the
other envelope paths, of which the transconductor drains carry the most.

## What was done

The model stays memoryless, and the difference is stated in the datasheet as a limit of the model. Its equations
have one odd-order polynomial ahead of the pole, and a fit of that polynomial to the worse side would no longer
match the compression that the p1db_agreement row holds it to. A transistor two-tone at the specification's tones
takes 26 to 28 minutes a corner, which CI can't hold. The transistors' worse side meets the iip3 row by 5.1 dB
and the stretch row by 1.1 dB at slow_hot, the lowest corner. A stiffer common mode at the TIA inputs (a
common-mode loop there, or larger common-mode capacitors) would bring the sides together. It is not built, since
no row misses.
