# 701: a conversion frame stops at clock 1260 with a 20 ns step ceiling

Seen: conv frames with a 20 ns time-step ceiling instead of 5 ns (runs by hand, 2026-12-25):
"timestep too small" 1.5 ns after the edge that begins clock 1260, at 1.3 V at typ; with 3 ns
and 10 ns bridge edges that frame ran, but the 1.9 V frame at typ stopped at the same edge
("trouble with node xadc.smp_h"). With 5 ns every frame ran, at 102 s of one core each.
Cause: the controller's events add no analog breakpoint, so at clock 1260, where rrst, eoc and
the code bits switch together, the step stood at its 20 ns ceiling with the integration order
unreset; the 1 ns bridge edges made it worse.
Fix: bridge edges of 3 ns (controls, into the kit buffers) and 10 ns (code bits), and a bench
source whose PWL corners put breakpoints at clocks 0, 200, 216 and 1260 of each frame
(benches/channel.py, edge_breakpoints). A frame then takes about 45 s; conv at typ, slow and
fast gave the same codes, linearity and fractional figures as with 5 ns.
Guard: every conv and drift frame at every corner.
