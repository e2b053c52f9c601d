# Model gain fitted to the run it was compared with

The model bench took the model's gain from a channel run at -40 dBm and then compared the model with that same
run. The model_gain row read 0.002 dB at every corner, which showed only that the fit had worked. The cubic was
fitted at -20 dBm alone, and at slow_cold the transistors compressed 1.07 dB at -16 dBm against 0.65 dB for the
model, so the model's 1 dB point (-14.2 dBm) was about 2 dB late there.

Fix: the model is composed from block runs at each corner, and only its odd-order terms come from the channel.

| parameter | block run |
|---|---|
| LNA gain to the transconductor gates, port resistance | .ac of the extracted LNA with both transconductor pairs as load (`benches/model_lna.inc`) |
| output impedance of each LNA side | .ac of the LNA alone, a unit current into one output |
| transconductor, mixer and TIA gain | clocked run of the I path from an ideal antiphase tone behind each side's output impedance, LO at 1 GHz (`benches/model_path.inc`) |
| pole | .ac of the TIA with the DAC at 1000000 |
| offset | the path run |
| c3 and c5 | channel runs on the conv deck at -40 dBm, -20 dBm and 1.5 dB under the 1 dB point of the cubic alone |

The path gain is taken from the voltage between the transconductor gates to the output, so the LNA's loading,
measured with both pairs, is counted once. The composed gain is compared with the conv deck's gain at 1 GHz and
-40 dBm, which is a separate run. At typical it reads 26.710 dB against 26.645 dB (`signoff sim
signoff/rxfe.toml model --corner typical` on commit 90f4831 without the rsil change, extracted LNA).

The transistors compress faster than a cubic, because the TIA outputs and the transconductor drains clip near
the 1 dB point. A fifth-order term is therefore fitted with the cubic from the two large runs. The model then
gives its 1 dB point, the transistors run at exactly that level, and the project's p1db_agreement row asks that
they compress 1 dB within 0.1 dB there. At slow_cold, before the rsil change, they compressed 1.038 dB at the
model's -16.05 dBm. The fifth-order term adds to the two-tone product, so the bench reads IIP3 at the highest of
-35, -40, -45, -50 and -55 dBm where that term adds less than 0.1 dB (-40 dBm at typical, -45 dBm at slow_cold).
