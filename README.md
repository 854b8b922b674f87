# ETAL: 10-bit, 10 kS/s single-slope ADC channel in IHP SG13G2

ETAL is product IP for the sensor hub of a wearable: one single-slope ADC channel that
digitises slow sensor voltages (thermistor dividers, electrodermal bridges) over 0.1 to 2.5 V
with 10 bits at 10 kS/s, for channel noise under 500 uV rms. Its analog part runs on sg13_hv
devices from a 3.3 V rail (3.0 to 3.6 V, 0 to 85 C); its controller is synthesisable
SystemVerilog for sg13g2_stdcell at 1.2 V. Its input buffer is a rail-to-rail amplifier whose
input-stage gm is regulated by current switches and 1:3 mirrors, so that whichever input pair
is alone carries four times its tail current. A test pin switches the buffer's input to an
on-chip divider at VDDA/2, so a production tester checks the channel from digital pins alone.

## Block diagram

```
            tst_h                                       smp_h
 vin ──[etal_tmux]── bin ──[etal_buf]──┬─ bout ──[etal_smp]── vhold ───────────(−) inn
        │ divider         unity gain,   │          TG + 4 pF                     [etal_cmp]── cmp_h ─[etal_lsd]─ cmp ─┐
        └ 2 x rppd        gm-regulated  └─ bal ──[etal_ramp]── vramp ──────────(+) inp   cmp = 1 when vramp > vhold   │
 [etal_bias]── ib_* ──► buf, cmp, ramp           20 pF, trimmed I_R, reset; vramp = bal while rrst, = C_R after     │
 [etal_lsu] x7: smp, rrst, tst, trim[3:0]  (1.2 V -> 3.3 V, true and complement)                                    │
 etal_ctrl (SystemVerilog): clk 12.8 MHz, rst_n, tst, trim[3:0] -> code[9:0], eoc   ◄──────────────────────────────┘
```

One conversion is a frame of 1280 clocks (100 us): 200 clocks of tracking, 16 of hold, 20 of
ramp lead, 1024 of counting, 20 of ramp reset. The code is the count at the first
synchronised sample with cmp = 1 (0 when cmp is already 1 at count 0, 1023 when it never
comes); the ideal code of v is (v - 0.05 V) / 2.490 mV, so 1.3 V is code 502. While the ramp
is held in reset the comparator's ramp input sits on the buffer output (pre-balance), so every
gate charge it moves at the ramp's release returns at the crossing.

| block | file | what it is |
|---|---|---|
| etal_bias | ip/etal_bias.spice | Vgs/R self-biased reference on rppd, compensated loop, start-up that turns off |
| etal_buf | ip/etal_buf.spice, layout/etal_buf.tcl | two-stage Miller buffer, complementary pairs, current switches on replica Vgs stacks, 1:3 mirrors; drawn (170.7 x 365.0 um) |
| etal_smp | ip/etal_smp.spice | CMOS transmission gate onto a 4 pF cap_cmim |
| etal_ramp | ip/etal_ramp.spice | cascoded PMOS source with a 4-bit ratio trim onto 20 pF, reset, break-before-make balance and ramp switches |
| etal_cmp | ip/etal_cmp.spice | two-stage continuous-time comparator, NMOS and PMOS input pairs, current-limited output |
| etal_lsu, etal_lsd | ip/etal_lsu.spice, ip/etal_lsd.spice | level shifters 1.2 V to 3.3 V (true and complement) and back |
| etal_tmux | ip/etal_tmux.spice | input selector and the rppd test divider with matched switches in both arms |
| etal_adc | ip/etal_adc.spice | the analog top (not a leaf) |
| etal_ctrl | rtl/etal_ctrl.sv | frame counter, two-flop synchroniser, code register, test-mode register |

## Results

Every figure below is from one whole sign-off run, `signoff run signoff/etal.toml` of
2026-12-25 (report in build/signoff/etal/, not committed), on the schematic: every block in
transistors from ip/, with junction areas and estimated wire loads; no block is drawn yet.
Corners: typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C, wcs passives), fast (ff, 3.6 V, 85 C,
bcs passives). Rows marked "project" are this project's own (design review, signoff/etal.toml).

| row | limit | typ | slow | fast | bench | view |
|---|---|---|---|---|---|---|
| gm_ratio (buffer gm max/min, 0.1 to 2.5 V, 10 mV steps) | <= 1.4 | 1.245 | 1.241 | 1.315 | gm | schematic |
| gm_ratio_mismatch (10 samples at typ) | <= 1.4 | 1.231 to 1.301 | | | gm | schematic |
| phase_margin (unity gain, sampler and C_H, worst 0.1 to 2.5 V) | >= 55 deg | 76.6 | 78.3 | 74.3 | stab | schematic |
| noise (estimate: .noise plus kT/C, worst of 0.1 / 1.3 / 2.5 V) | <= 500 uV | 386 | 342 | 448 | noise | schematic |
| noise_stretch | <= 300 uV | 386 | 342 | 448 (missed, stretch) | noise | schematic |
| function_typ (\|code(1.3 V) - 502\|, controller acting) | <= 25 LSB | 7 | | | conv | schematic |
| function | <= 50 LSB | 7 | 8 | 22 | conv | schematic |
| conv_linearity (endpoint fit 0.2 / 2.4 V, at 1.3 and 1.9 V, integer codes) | <= 1.5 LSB | 0.27 | 0.18 | 0.36 | conv | schematic |
| the same on fractional codes (crossing time, printed beside it) | | 0.049 | 0.090 | 0.129 | conv | schematic |
| conv_linearity_mismatch (4 samples at typ; fractional beside it) | <= 1.5 LSB | 0.27 to 1.0 (0.35 to 0.65) | | | conv | schematic |
| test_mode (test-mode code against VDDA/2 at the pin) | <= 2 LSB | 0 | 0 | 0 | conv | schematic |
| divider midpoint against VDDA/2 (DR-11, printed) | | 0.034 LSB | 0.078 LSB | 0.022 LSB | conv | schematic |
| code(0.1 V) >= 8, code(2.5 V) <= 1015, trim code (DR-2, printed) | | 22, 969, 9 | 22, 966, 14 | 21, 939, 5 | conv | schematic |
| supply_current (both rails, over a frame, logic in transistors) | <= 300 uA | 175.9 (0.1 V end 162.6 + logic 13.3; 2.5 V end 151.0) | | | power | schematic |
| startup (settle after VDDA passes 90 %, fast and slow ramps, a dip) | <= 20 us | 10.8 | 10.9 | 10.8 | startup | schematic |
| project: fixed_trim_top (code of 2.5 V, trim kept from 27 C, 3.3 V; VDDA 3.0 / 3.6 V) | <= 1015 | 970 / 966 | 966 / 962 | 943 / 939 | drift | schematic |
| project: fixed_trim_slope (slope change at a kept trim; VDDA 3.0 / 3.6 V) | <= 3 % | 0.19 / 0.26 | 0.23 / 0.20 | 0.26 / 0.75 | drift | schematic |
| project: headroom_ramp (ramp bow at 2.73 V, trim 15) | <= 0.1 LSB | 0.032 | 0.031 | 0.061 | headroom | schematic |
| project: headroom_buffer (error change 2.5 to 2.73 V; slow only) | <= 0.05 LSB | (0.002) | 0.0017 | (0.086) | headroom | schematic |
| project: headroom_comparator (delay change 2.5 to 2.73 V) | <= 12 ns | 3.6 | 0.002 | 0.17 | headroom | schematic |
| project: cmp_delay (DR-6, worst over 0.1 to 2.5 V) | <= 60 ns | 45.7 | 45.6 | 47.7 | cmp_delay | schematic |
| project: cmp_delay_change (DR-6) | <= 12 ns | 5.3 | 5.7 | 5.8 | cmp_delay | schematic |
| project: level_shift_up / _down (VDDA 3.0 / 3.6 V against VDDD 1.08 / 1.32 V) | works | all 4 | all 4 | all 4 | lsu | schematic |
| project: hold_error (DR-5, nonlinear part over 25 levels) | <= 0.05 LSB | 0.028 | 0.022 | 0.034 | hold | schematic |
| project: hold_crossing_time (DR-5) | <= 0.05 LSB | 0.050 | 0.027 | **0.125, missed** | hold | schematic |
| dnl, inl, inl_stretch, model_agreement | | not built (model) | | | | model |
| logic_bench, logic_reset, flow_routed, flow_slack | | not built | | | | |

Open items, each with its reason, are in signoff/pending (CI prints it): the model and
everything that hangs on it, the logic bench, the reset test, the flow, the layout, the four
planted faults, and the crossing-time row at the fast corner (doc/failures/203). The design
review table is doc/review.md; the second review's cases are doc/design_review.rst; each design
failure met on the way has a note in doc/failures/. The datasheet is doc/datasheet.md.

## Set-up

The project needs the machine's EDA image: ngspice 45 with XSPICE d_cosim, Verilator, Icarus
Verilog, Yosys, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
(`signoff help`). `signoff` judges every figure against the locked rows of the specification;
its last line is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that
everything that failed is on signoff/pending).

Convert a voltage at typical (the trim search, then one frame a level, 0 to 2.8 V, test mode
and VDDA/2; codes and figures are printed):

    make conv

Pass the tests (what CI runs: the Python tests, the controller's self-check in Icarus, then
the whole sign-off run; `.ci/run` also installs the Python packages and prints the pending
list):

    make test

## CI time (DR-12)

Measured in the whole sign-off run above on this machine's 8 cores (`signoff run` runs benches
side by side, one thread a ngspice run): 18 minutes wall, 139 core-minutes. Each run's wall time
below is with the others running beside it.

| bench | runs | minutes a run (wall, loaded) | what a run is |
|---|---|---|---|
| conv | 3 corners + 4 mismatch samples | 9 to 10 (samples 6 to 8) | trim search (4 ramp runs), then 10 frames (4 in a sample) in a pool of 5 |
| drift | 3 corners x 2 supplies | 3 to 3.7 | trim search at 27 C and 3.3 V, a ramp run, a 2.5 V frame |
| power | 1 (typ) | about 10 | trim search, two analog frames, 64 clocks of the gate-level controller |
| hold | 3 | 3.4 to 4 | 25 levels in a pool of 3 |
| noise | 3 | 2.2 to 3 | one deck, three levels, each source once |
| startup | 3 | 2 to 3.2 | fast ramp, slow ramp and a dip in one transient |
| lsu | 12 (4 supply pairs a corner) | 0.5 to 0.7 | both shifters, delays, swings, static current |
| cmp_delay | 3 | 1.1 | 25 levels on the ramp |
| gm, stab, headroom | 13, 3, 3 | under 0.5 | |

Whole CI (`.ci/run` in a fresh clone, installs included): 18 minutes wall (17 min 58 s, 137 core-minutes), run on 2026-12-25; it ended
SIGNOFF OPEN, everything that failed being on signoff/pending.

## Layout of the repository

`ip/` one block a file; `benches/` ngspice decks and the command benches (conv, drift, hold,
noise, power, trim and the crossings: Python that writes and runs decks; benches/channel.py
holds their shared pieces); `etal/` the Python measurements with their tests in `etal/tests/`;
`rtl/` the controller; `tb/` its Icarus self-check; `flow/` its synthesis onto sg13g2_stdcell;
`layout/` the buffer's Magic script, its GDS fix-up and the merge of its extracted units;
`signoff/` the configurations (etal.toml for the channel, etal_buf.toml for the drawn buffer),
the copied locked rows (etal.limits.toml, etal_buf.limits.toml) and the pending list;
`tests/faults/` the planted faults; `doc/` the review tables, the crossings, failure notes and
plots.
