# IIP2 with a skew trim beside the gate trim

The gate bias trim alone left two samples under +50 dBm at -40 C (`doc/notes/iip2-trim-gate-only.md`). The
second attempt added a 5-bit skew trim to each mixer, binary-weighted capacitors of 4 fF units switched onto its
lop and lon LO lines with complementary codes, about 0.25 ps of skew a code (a bench of two buffers, their gate
coupling and switches, tt, 1.2 V), so that the search had four codes for the two outputs' four real parts.
`make iip2-search` on 4bfe394 stepped each code once at 27 C (8 gate codes, 4 skew codes) and took the
least-squares null. The runs were stopped after their -40 C records, when the 27 C records had shown the
result.

| sample | codes: gate I, Q, skew I, Q | IIP2 I, Q before at 27 C (dBm) | after at 27 C | before at -40 C | after at -40 C |
|---|---|---|---|---|---|
| 1 | 11, -29, 15, 15 | +48.9, +50.2 | +49.7, +45.8 | +46.3, +46.0 | not read |
| 2 | 0, -29, 15, 15 | +49.3, +49.8 | +48.6, +46.6 | +45.7, +47.4 | +43.7, +44.3 |
| 3 | 1, 28, -16, -16 | +57.0, +55.9 | +53.2, +46.0 | +56.2, +53.6 | +52.4, +43.9 |
| none | 0, 0, -1, 0 | +89.0, +90.5 | +85.4, +82.0 | +84.1, +80.3 | +83.4, +79.4 |

The capacitors load the LO lines, so every sample drew new mismatch and these samples differ from those of the
first attempt. The trim made every sample worse.

Cause: four skew codes (1 ps) moved a sample's products by only 3 to 8 uV, against 70 to 80 uV before trim, so
the least-squares null asked for skew codes far beyond the range. Clamped at its ends, four times the step, the
products did not follow the straight line that the one-step records gave. On the nominal channel of 4bfe394
(`signoff sim runs/iip2.toml iip2_study --corner typical --at temperature=27` with `--at delay0=1e-12` and
`--at delay180=-1e-12`), delaying lo0 by 1 ps put 20.0 uV on I and 17.7 uV on Q, and advancing lo180 by 1 ps put
11.8 and 16.7 uV, with the Q products 177 degrees apart, so a skew of lo0 against lo180 nearly cancels on Q. On
the channel of 296715f the same two shifts had added. The product does not follow the LO timing linearly at
the nominal channel's point, where adjacent quarters neither gap nor overlap, so a sample's sensitivity to skew
depends on where its own edges sit.

The skew trim was taken out again (5f8293c). What the product follows, and a knob that acts on it linearly,
remain open. Of the single offsets the study tried, the TIA input offset moved the I product linearly and by
7 uV a millivolt with little on Q, so a trim of the OTA's input offset beside the gate trim is the next
candidate.
