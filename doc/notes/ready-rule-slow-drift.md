# Ready rule passed a drift still running in the window

The first test of a late ready point used a 20 mV step decaying with 60 ns from done at 200 ns, which stays above
1 mV until 380 ns. `benches/ready.ngs` put the ready point at 345 ns, just before the late window at 350 ns, so
the check passed, and the fitted offset read 0.8 mV high.

Cause: the least-squares fit takes the mean of the drift over the window into its offset. The residue at the
window's start is then only the part of the drift above that mean, 0.84 mV here.

Fix: none in the rule, which is kept as it stands. A drift is caught once it moves by more than about twice the
tolerance across the window, so what it can leave in the offset stays near the tolerance (1 mV, a twelfth of the
offset limit). The test case now uses an 80 ns decay, still 3 mV at the window's start, and must fail.
