# 202: a hold level stalled in the bias's start-up at fast

Seen: hold bench at fast (ff, 3.6 V, 85 C), level 2.1 V alone of 25: "Timestep too small" at
2.04 us, trouble with node xadc.xbias.nb (etal_bias's loop node, which carries the 3 pF of
failure 002), while the supplies had been up for 1 us; the run stopped and the bench failed.
The same deck without uic (an operating point first) stalled at the same time.
Cause: numerical, not isolated: the run took 20 ns steps into the start-up edge of the bias
loop; no other level or corner stalled.
Fix: the hold decks limit the step to 10 ns (tran 10n ... 0 10n uic); the same level then
converts (crossing 73.55 us). Later the decks hold the step to 10 ns or less through the
start-up and for 1 us after each rrst edge by a small sine (channel.startup_hold and
release_hold) and run at a 40 ns ceiling elsewhere (failure 204).
Guard: the hold bench at every corner fails on any stalled level.
