# 103: the noise deck's operating points took minutes or failed

Seen: the first benches/noise.sp (the whole etal_adc tracking, five levels, each .noise after
alterparam and reset) stopped at typical at 1.9 V with "Transient op failed, timestep too
small" after 9 minutes; with `alter` in place of reset, op at 2.5 V took 80000 Newton
iterations. Cause: every .noise solves its own operating point from scratch, for every fixture
in the deck, and the tracking channel (buffer in unity gain with the sampler, the balancing ramp
switch and the comparator on its output) defeats Newton's iteration and gmin and source
stepping above about 1 V; the level shifters' latches made it worse. No circuit was changed.
Fix: the blocks wired by name with their 3.3 V controls from the rails, three levels (0.1,
1.3, 2.5 V), separate supplies so that each .noise powers only its own fixture, and every
operating point straight from ngspice's transient operating point (`optran 0 0 0 100n 10u 0`;
40 us gives the same hold-node noise within 0.02 %). A run takes about 2 minutes a corner
(signoff sim of the noise bench at typical on 2026-12-25: 2 min 8 s). Guard: the post refuses
an operating point that is not the channel's (gain from vin to vhold not 1, comparator gain
under 10) and the deck stops when the ramp source carries no current.
