# Channel figures empty after linearize

The first runs of the cal and chan decks with the ready point printed `search_ns` and then empty values, with
"vector tdone is not available", for every figure that used the time of done.

Cause: `linearize` writes a new plot and makes it the current one. `tdone`, measured on the transient plot before
it, belongs to that plot and is not seen from the linearized one.

Fix: both decks linearize first and measure done, the first rise of d5 and the spare comparator's edges on the
linearized plot. Its 10 ps grid is fine against the 50 ps logic edges and the 100 ps comparator clock edges.
