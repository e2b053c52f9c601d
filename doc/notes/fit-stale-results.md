# Tone fit repeated an earlier result

Sourced a second time with its frequency missing, `benches/fit.ngs` printed the amplitude of the first fit (0.2999
V in `tests/cases/fit_stale.sp`) instead of stopping. The same happened in chan when the late window failed its
ready check: the mute depth was still printed, computed from the previous window's fit.

Cause: an ngspice `let` that fails keeps the vector's old value. The script removed only its results, so the means
of the first fit survived and the results were computed again from them. A failed `let fit_x = ...` in the deck
likewise left the last input in place.

Fix: `fit.ngs` and `ready.ngs` remove all of their intermediate vectors before they start, `ready.ngs` clears the
window inputs before it fills them, and chan clears `fit_t` and `fit_x` before it uses the late window's index. A
missing input now stops every figure that depends on it with an error (`fit_stale.sp`, `ready_stale.sp`).
