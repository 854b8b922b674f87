# 701: a conversion frame stops at clock 1260 with a 20 ns step ceiling

Seen: conv frame of 1.3 V at typ with a 20 ns time-step ceiling (run by hand, 2026-12-25):
"timestep too small" 1.5 ns after the edge that begins clock 1260. With a 5 ns ceiling the
frame ran, but took 102 s of one core.
Cause: at that edge eleven dac_bridges (code, eoc) and the rrst bridge switch together with the
bridges' default 1 ns edges, while the step stands at its ceiling.
Fix: the controller's control bridges into the kit buffers take 3 ns edges (the buffers give
the real ones) and the code bridges 10 ns; with a 20 ns ceiling a frame takes 45 s. conv at
typ, slow and fast gave the same codes, lin_err 0.1818 / 0.3636 LSB and fractional figures as
with 5 ns (slow and fast rerun in full; 1.3 V at typ: crossing 1 ns later, code_frac the same).
Guard: every conv, drift and power frame at every corner.
