# 504: the headroom deck's DC sweep found no operating point at one crossing

Seen: `make crossings` of 2026-12-25 14:42 (benches/crossings.py, commit 85d0378), headroom at
ss, 0 C, wcs passives, VDDA 3.6 V: the buffer part's `dc vin 2.3 2.8` stopped at its first
point; Newton's iteration, gmin and source stepping failed, and the transient operating point
stopped with "timestep too small" on etal_bias's loop node (xbias2.nb). The ramp part had run.
Cause: numerical. The self-biased reference has a second, dead state, and from a cold start the
solver did not reach the running one there. An explicit `optran` of 10 us in 100 ns steps
before the sweep made every crossing fail, and was taken out.
Fix: `.nodeset` of the second bias's loop nodes near their running values (na 1.2 V, nb 2.1 V,
nc VDDA - 1.0 V). Crossing run of the headroom bench after it: all eight crossings ran, the
other seven with the same figures as before; ss, 0 C, 3.6 V reads 0.043 / 0.0018 LSB and 0.88 ns.
Guard: the headroom rows at every corner, and `make crossings`.
