# NF and S11 rows stopped short of 2.0 GHz

The lna and lna_drawn benches swept at 40 points a decade from 0.4 GHz to 2 GHz. The last point of that grid
below 2 GHz is 1.893 GHz, so the nf and s11 rows never saw the top 110 MHz of the band. The sweep for the
datasheet's curves showed it.

Cause: a decade grid from 0.4 GHz has no point at 2.0 GHz (log10 5 is not a multiple of 1/40), and ngspice
stops at the last point below the stop frequency.

Fix: both benches sweep linearly in 20 MHz steps (81 points), so 0.4 and 2.0 GHz are both points. With
`signoff sim signoff/rxfe.toml lna` at the four corners, S11 now reads -8.24 dB at typical and -8.11 dB at
slow_hot (against -8.42 and -8.26 dB before), from the 2.0 GHz end. The noise figure is unchanged (3.74 dB at
typical, 4.40 dB at slow_hot), since its highest point is at 0.4 GHz.
