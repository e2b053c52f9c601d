# CI over its time on two cores

CI on a clean clone pinned to two cores (`taskset -c 0,1 .ci/run`) took 101 minutes on commit 747100c, against
100 minutes, before the Q search and the IIP2 trim had added a run. On this machine a single chan run took
1407 s and a cal run about 1100 s, and PSP evaluation took two thirds of that CPU (perf on a conv run).

Cause: the channel transients. Each cal, chan, conv and model run carried Magic's 216 LNA fingers, stepped at
10 ps or less with gear, and the cal bench clocked a spare comparator on an 80 MHz staircase beside the channel.
The planted fault on the transconductor reran the model bench at every corner.

Fixes, each measured with `signoff sim signoff/rxfe.toml BENCH --corner C` on this machine:

| change | run | CPU before | after | figures |
|---|---|---|---|---|
| LNA fingers merged with m (`doc/notes/lna-extraction-finger-by-finger.md`) | chan, typical | 1407 s | 944 s | identical |
| trapezoidal rule, steps of 20 ps | chan, typical | 944 s | 681 s | ready 106.2 to 99.3 ns, gain 26.702 to 26.680 dB |
| the same | cal, slow_cold, seed 1 | 925 s | 613 s | residual 1.81 to 1.75 mV |
| spare comparator in a bench of its own (`cmp`) | cal, slow_cold, seed 1 | 613 s | 480 s | residual 1.75 mV |
| the late window at done + 150 ns, the ready limit | cal and chan | 400 and 475 ns | 375 and 450 ns | |
| transconductor fault aimed at startup_gm | four model runs | about 8 min each | four startup runs of seconds | caught, drains at 0.20 of vdd |

With the trapezoidal rule the step is set by the 20 ps limit for most of a run, and trtol 40 or reltol 2e-3 gave
the same points. Gear at 20 ps took 112 s where the trapezoidal rule took 75 s on the same conv deck, so the
rule was taken. Against gear with 5 ps steps, conv at slow_hot moved +0.016 dB at 1 GHz (25.012 against
24.996 dB) and +0.017 dB at 2 GHz (21.958 against 21.942 dB). The old setting, gear at 10 ps, read +0.025 dB at
2 GHz.

Part of that old error was the measurement. `linearize` interpolates linearly between the simulator's points,
which flattens the peaks of a GHz tone: 1% at 2.01 GHz with 25 ps between points, and about 0.26% (0.02 dB of
gain) at 2 GHz with the 14 ps that the runs take on average. The port tone is now fitted on the simulator's own
points before `linearize` (`benches/tone_port.ngs`, with a test case that reads 4.000 mV where the linearized
fit reads 3.960 mV). The IF output is slow enough for the grid.

With all of these, CI on a clean clone of 71fd6a0 pinned to two cores took 33.4 minutes (2003 s, 65.8
core-minutes by `make core-minutes`), and its longest run was chan at fast_cold, 4.2 minutes. On all eight cores
of this machine a clean clone of 59868bf, which changed only documents, took 11.5 minutes (687 s) and printed the
same figures.

The rsil fault, a transconductor slip that the iip3 row catches on the model, runs the model bench at the four
corners on its faulted copy. In CI on a clean clone of 94e0860 pinned to two cores it took 18.2 core-minutes of
the 78.1, and CI took 41 minutes; its fast_cold run, 5.7 minutes, became the longest run.
