# 1 dB compression point at slow_cold

Once the model's compression was checked against the transistors, its 1 dB point at slow_cold came to
-16.05 dBm against the stretch row's -16 dBm, and the transistors confirmed it (1.038 dB of compression at that
level). The other corners sat near -14 dBm.

Cause: output swing, not the transconductor drains. The channel's gain rises 2.4 dB from slow_hot to slow_cold,
because the bias current is fixed while the transistors' gain follows mobility, and rppd (Rf) hardly moves with
temperature. At slow_cold and -16 dBm the differential output is 1.17 V of 10 MHz fundamental from a 1.08 V
supply, so both TIA outputs are clipped for part of each cycle.

Fix: half of each Rf is rsil, which rises 3100 ppm/K against 170 ppm/K for rppd. Rf is 2.77 kohm at -40 C and
3.50 kohm at 105 C against 3.10 kohm at 27 C. The results of the first runs with the change, on the schematic
corners that it bears on (`signoff sim signoff/rxfe.toml BENCH --corner C`, extracted LNA):

| figure | before | with rsil |
|---|---|---|
| model 1 dB point, slow_cold | -16.05 dBm | -15.47 dBm |
| transistors' compression there | 1.038 dB | 1.031 dB |
| gain at 1 GHz, slow_cold | 27.36 dB | 26.64 dB |
| gain at 2 GHz, slow_hot | 21.96 dB | 22.80 dB |
| TIA loop phase margin, fast_cold | 61.4 deg | 58.3 deg |
| TIA input common mode, slow_hot | 0.292 V | 0.263 V |
| TIA input common mode, slow_cold | 0.30 V | 0.321 V |

The level-shift sinks are fixed currents, so the TIA inputs move with Rf, by 30 mV at the hot end. Both sink
and OTA input pair keep their headroom there. A larger rsil share would flatten the gain further but takes more
phase margin at fast_cold, where Rf is lowest.
