# 201: a whole frame of the controller in transistors does not fit a bench

Seen: the first logic deck (one 100 us frame of the synthesised etal_ctrl, 151 sg13g2_stdcell
cells, about 2250 PSP devices, with seven etal_lsu) reached 3.2 us in 10 minutes at typical
(reltol 1e-4: 175 time points a clock, 76 ms a point); with reltol 1e-3 and a 10 ns step limit
it took 58 to 82 s for 1.2 us (3.9 to 5.5 s a clock), some 80 to 120 minutes a frame, against
the power bench's 8 minutes.
Cause: device evaluations, not the co-simulation or the shifters: every time point evaluates all
PSP devices a few times, and each clock edge needs some 10 points.
Fix: benches/power.py simulates the first 64 clocks after reset in transistors (reltol 1e-3)
and takes their average as the logic current (over 16 clocks, reltol 1e-3 read 13.50 uA and
1e-4 13.42 uA); a gate-level Icarus run of the same netlist counts
12.6 net toggles a clock in that window against 10.6 over a frame period, so the window is the
busier part. The deck that tried the whole frame (flow/ctrl_gates.sp) is gone.
Guard: the power bench checks that the controller ran in the window (smp rises at clock 0, trim_o
holds the trim, etal_lsu passes smp) and fails otherwise.
