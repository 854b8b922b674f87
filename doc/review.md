# Design review table

The faults that the review of the plan found (architecture's design review, DR-1 to DR-13),
each with the bench, row or test of this project that covers it and where it stands. Figures
come from the whole CI run of 2026-12-25 14:51 (`.ci/run` in a fresh clone of commit 39725a3)
unless they say otherwise: the buffer extracted from its layout, the other blocks schematic. The
review of the first landing (RV-1 to RV-9) is in doc/design_review.rst.

| DR | what it guards | covered by | status |
|---|---|---|---|
| DR-1 | comparator polarity and the level-based latch: 0 V reads 0, 2.8 V reads 1023, codes rise | conv frames at 0 and 2.8 V (zero_reads_0, over_reads_1023, rises_strictly); rtl/etal_ctrl.sv latch rule; tb/etal_ctrl_tb.sv under- and over-range frames | held: 0 V reads 0, 2.8 V reads 1023 and codes rise at typ, slow and fast; the logic bench around the model is not built yet |
| DR-2 | ramp current from a voltage across rppd, trim search on the ramp, top of range kept | etal_bias (Vgs/R on rppd); conv trim search and code_0v1 >= 8, code_2v5 <= 1015 at every corner; drift bench rows fixed_trim_top and fixed_trim_slope (a chip trimmed once) | held: code(0.1 V) 20 to 22, code(2.5 V) 935 to 968, trims 4 to 11; at a kept trim 2.5 V reads 931 to 970, slope change 0.69 % at most (after doc/failures/005); the ratio trim covers the crossings with a code to spare (doc/failures/501, doc/crossings.md) |
| DR-3 | gm hand-over of the complementary pairs, 10 mV steps | gm bench (10 mV steps) at every corner and 10 mismatch samples; crossings ss/0 C/3.0 V and ff/85 C/3.0 V run once outside CI; doc/plots/gm_vcm.png | held: gm_ratio 1.271 / 1.262 / 1.353 (extracted), 10 samples 1.263 to 1.283; crossings 1.247 to 1.354, worst mismatch sample at a crossing 1.363 (doc/crossings.md, outside CI) |
| DR-4 | integer codes spend up to 1 LSB on rounding; offset step between input regions | conv_linearity and conv_linearity_mismatch rows; lin_err_frac_lsb printed beside lin_err_lsb; input devices 200 um2 NMOS / 100 um2 PMOS or more in buffer and comparator | lin_err 0.27 to 0.50 LSB at the corners, 0.18 to 0.73 LSB over 4 samples (fractional 0.12 to 0.18 LSB): held; the offset bench's residual (offset_linearity_mismatch) 1.25 LSB at 3 sigma against 0.5: missed, open (doc/failures/503); buffer offset(v) is not yet a datasheet plot |
| DR-5 | charge on the hold and ramp nodes; pre-balanced comparator | etal_ramp balance and ramp switches, break before make; hold bench (25 levels): hold_nl_lsb, tcross_nl_lsb | hold error held (0.019 to 0.044 LSB, from bout before the sampler's gate opens); crossing time missed at fast, 0.114 LSB: pending (doc/failures/203) |
| DR-6 | comparator delay and its change over common mode on the real ramp | cmp_delay bench, 25 levels a corner; rows cmp_delay (60 ns) and cmp_delay_change (12 ns); doc/plots/cmp_delay.png | held: 45.6 to 47.7 ns, change 5.3 to 5.8 ns; 40.6 to 55.0 ns at the crossings |
| DR-7 | a model that can fail (tables, not scalars) | the model and its known-answer test | not built yet: `model` in signoff/pending |
| DR-8 | noise: each source once, 1/f from 1 Hz, the ramp not counted twice | noise bench (each line printed); etal/noise.py tests (white current noise on C over T, a source twice or missing) | held: 371.3 / 366.1 / 386.0 uV (500) at the searched trim; stretch 300 uV missed; the ramp line (326 to 330 uV, bias and ramp mirror flicker) leads (doc/failures/102, 601) |
| DR-9 | start-up: final currents within 0.5x to 2x of typical, no eoc in the first frame | startup bench (fast and slow ramps, a dip to 0.5 V) at every corner; rtl/etal_ctrl.sv first-frame rule and tb/etal_ctrl_tb.sv's check of it | held: 10.75 to 10.89 us, start-up device off; the first frame gives no eoc in rtl/etal_ctrl.sv (checked by tb/etal_ctrl_tb.sv; the logic bench around the model is not built yet) |
| DR-10 | level shifters at crossed supplies | lsu bench, rows level_shift_up and level_shift_down at VDDA 3.0 / 3.6 V against VDDD 1.08 / 1.32 V at every corner | held: both shifters work at all 12 supply pairs and corners |
| DR-11 | test mode against VDDA/2, matched divider switches | conv frames in test mode and at VDDA/2: tst_diff_lsb (test_mode row), div_mid_err_lsb printed beside it | held: tst_diff 0 LSB, divider midpoint within 0.08 LSB of VDDA/2 |
| DR-12 | CI time: trim on the ramp alone, one frame a run | conv (trim search, then one ngspice run a frame in a fixed pool); the README's CI time table | held: whole CI run 19.4 minutes on 8 cores, 137.6 core-minutes; the time table is in the README |
| DR-13 | supply current at the input that draws the most | power bench: frames at 0.1 and 2.5 V, the synthesised controller in kit transistors | held: 176.1 uA at typ (analog 162.7 uA, logic 13.4 uA over a 64-clock window of the gate-level controller, doc/failures/201) |
