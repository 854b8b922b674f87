# 101: the start-up bench stopped on "timestep too small"

Seen: benches/startup.sp (three copies of the reference and its loads, one a supply, in one
transient) stopped at typical at 1.38 us, in the 1 us ramp from 0 V, with "Timestep too small
... trouble with node vdda_a", and wrote no record: the startup row had no figure. After each
of the first fixes it stopped again somewhere else: at slow at 1.45 us, at slow at 62.5 us on
another copy while the third sat in its dip, at typical at 1.40 us and at 66.9 us (the rise
back from the dip) after changes in the loads. Causes, all in the bench (no circuit was
changed): the rail node held only junction and gate charge behind 100 Ohm; the ramp's reset
input was tied to the ramping rail itself; one hard moment in any copy stopped all three; and
steps of up to 50 ns across the rail's edges. Fixes: 1 nF of rail decoupling behind the
100 Ohm (100 ns, a tenth of the fastest edge); the ramp held in reset through its etal_lsu, as
in etal_adc, with the logic rail up; one copy, run as three transients in one run; steps of
10 ns at most. Guard: the startup row at every corner (11.2 us typical, 11.4 us slow, 11.2 us
fast, with the blocks as of 07:27 on 2026-12-25; the slow ramp sets it).
