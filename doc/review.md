# Design review table

The faults that the review of the plan found (architecture's design review, DR-1 to DR-13),
each with the bench, row or test of this project that covers it and where it stands. Figures
name their run; "schematic" is the view of every figure here (no block is drawn yet).

| DR | what it guards | covered by | status |
|---|---|---|---|
| DR-1 | comparator polarity and the level-based latch: 0 V reads 0, 2.8 V reads 1023, codes rise | conv frames at 0 and 2.8 V (zero_reads_0, over_reads_1023, rises_strictly); rtl/etal_ctrl.sv latch rule; tb/etal_ctrl_tb.sv under- and over-range frames | DR1_STATUS |
| DR-2 | ramp current from a voltage across rppd, trim search on the ramp, top of range kept | etal_bias (Vgs/R on rppd); conv trim search and code_0v1 >= 8, code_2v5 <= 1015 at every corner; drift bench rows fixed_trim_top and fixed_trim_slope (a chip trimmed once) | DR2_STATUS |
| DR-3 | gm hand-over of the complementary pairs, 10 mV steps | gm bench (10 mV steps) at every corner and 10 mismatch samples; crossings ss/0 C/3.0 V and ff/85 C/3.0 V run once outside CI; doc/plots/gm_vcm.png | DR3_STATUS |
| DR-4 | integer codes spend up to 1 LSB on rounding; offset step between input regions | conv_linearity and conv_linearity_mismatch rows; lin_err_frac_lsb printed beside lin_err_lsb; input devices 200 um2 NMOS / 100 um2 PMOS or more in buffer and comparator | DR4_STATUS |
| DR-5 | charge on the hold and ramp nodes; pre-balanced comparator | etal_ramp balance and ramp switches, break before make; hold bench (25 levels): hold_nl_lsb, tcross_nl_lsb | DR5_STATUS |
| DR-6 | comparator delay and its change over common mode on the real ramp | cmp_delay bench, 25 levels a corner; rows cmp_delay (60 ns) and cmp_delay_change (12 ns); doc/plots/cmp_delay.png | DR6_STATUS |
| DR-7 | a model that can fail (tables, not scalars) | the model and its known-answer test | not built yet: `model` in signoff/pending |
| DR-8 | noise: each source once, 1/f from 1 Hz, the ramp not counted twice | noise bench (each line printed); etal/noise.py tests (white current noise on C over T, a source twice or missing) | DR8_STATUS |
| DR-9 | start-up: final currents within 0.5x to 2x of typical, no eoc in the first frame | startup bench (fast and slow ramps, a dip to 0.5 V) at every corner; rtl/etal_ctrl.sv first-frame rule and tb/etal_ctrl_tb.sv's check of it | DR9_STATUS |
| DR-10 | level shifters at crossed supplies | lsu bench, rows level_shift_up and level_shift_down at VDDA 3.0 / 3.6 V against VDDD 1.08 / 1.32 V at every corner | DR10_STATUS |
| DR-11 | test mode against VDDA/2, matched divider switches | conv frames in test mode and at VDDA/2: tst_diff_lsb (test_mode row), div_mid_err_lsb printed beside it | DR11_STATUS |
| DR-12 | CI time: trim on the ramp alone, one frame a run | conv (trim search, then one ngspice run a frame in a fixed pool); the README's CI time table | DR12_STATUS |
| DR-13 | supply current at the input that draws the most | power bench: frames at 0.1 and 2.5 V, the synthesised controller in kit transistors | DR13_STATUS |
