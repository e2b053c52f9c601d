# Received gain read 15 dB in chan

Once the LNA was muted until done, the chan bench read a gain of 15.0 dB at typical against 25.7 dB before
(`signoff sim signoff/rxfe.toml chan --corner typical`, schematic). The bench then started its tone at 235 ns and
fitted it over the last 40 ns, 250 to 290 ns.

Cause: done rises at 200 ns, so the fit began 50 ns after the LNA was switched on, while the channel was still
recovering from the mute. Fits over 50 ns windows of the same deck, run by hand to 700 ns at typical, put the
received tone at a third of its final size 20 ns after done and within 2% of it only about 200 ns after done.

Fix: the tone now runs from time zero, so the search is made under it, and the bench finds the receive-ready point
(`benches/ready.ngs`) and takes gain and residual offset over the last IF period only when that period starts
after the ready point. The run otherwise stops with an error.
