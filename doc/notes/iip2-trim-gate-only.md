# IIP2 with the gate bias trim alone

The first trim was the gate bias of each mixer's lop pair against its lon pair (`cells/gtrim.spice`), two codes
in all. `make iip2-search` on 525e645 (extracted LNA, typical process and supply, the three fixed-seed samples
and the run without mismatch) found them at 27 C and kept them at -40 and 105 C. The run of sample 1 was stopped
before its slope and no-tone records, which the second search reads.

| sample | codes I, Q | temperature | IIP2 I before, after (dBm) | IIP2 Q before, after (dBm) |
|---|---|---|---|---|
| 1 | -14, 31 | 27 C | +51.8, +51.9 | +50.2, +53.9 |
| | | -40 C | +44.2, +46.5 | +47.7, +59.6 |
| | | 105 C | +60.0, +80.2 | +55.0, +67.3 |
| 2 | 25, 27 | 27 C | +49.4, +56.7 | +59.5, +61.2 |
| | | -40 C | +47.4, +50.9 | +61.7, +48.5 |
| | | 105 C | +51.4, +56.9 | +61.9, +56.5 |
| 3 | 26, -21 | 27 C | +50.7, +53.5 | +50.5, +52.5 |
| | | -40 C | +51.2, +50.9 | +44.5, +50.9 |
| | | 105 C | +51.3, +53.1 | +51.7, +61.7 |
| none | -1, 0 | 27, -40, 105 C | +80.2 to +86.6 | +80.7 to +85.5 |

Cause: the trim moves each pair's conduction window in width only, while the samples' products come mostly from
the timing of the LO edges (`doc/notes/iip2-mechanism.md`). Each code moves both outputs along one line, so two
codes can null only the part of the two products that lies along those lines. At 27 C the search predicted
+53.3 to +55.2 dBm for the worse output and read +51.9 to +56.7 dBm, and sample 1's Q code sat at the end of its
range. At -40 C the untrimmed products grow (131 uV on sample 1's I against 55 uV at 27 C) and move in phase,
so a trim that nulls only the part along its line at 27 C leaves more at -40 C, and samples 1 and 2 miss
+50 dBm there (+46.5 and +48.5 dBm).

The skew trim tried next is in `doc/notes/iip2-trim-skew.md`. It did worse and was taken out, so this gate
trim is the one built. The search of efde84d (the same circuit, the search of `iip2::codes` that reads the
least-squares null and its neighbours) found sample 2 at 24, 12 and sample 3 at 28, -21, and at -40 C samples 1
and 3 miss +50 dBm (`doc/iip2_search.md`). The iip2 row stays open in `signoff/pending` with those figures, and
why a code found at 27 C misses at -40 C is in `doc/notes/iip2-trim-temperature.md`.
