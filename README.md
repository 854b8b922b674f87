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

Every figure below is from the whole CI run of 2026-12-25 14:51 (`.ci/run` in a fresh clone
of commit 39725a3, report in build/signoff/etal/ of that clone, not committed). The buffer is
extracted: its drawn layout (build/layout/etal_buf.gds), capacitance only, with the layout's
parallel units merged into one device each (doc/failures/406). Every other block is a
schematic from ip/, with junction areas and estimated wire loads; the controller acts through
d_cosim, or in kit gates in the power bench. Corners: typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V,
0 C, wcs passives), fast (ff, 3.6 V, 85 C, bcs passives). Rows marked "project" are this
project's own (design review, signoff/etal.toml). The crossings of the corners are in
doc/crossings.md.

| row | limit | typ | slow | fast | bench | view |
|---|---|---|---|---|---|---|
| gm_ratio (buffer gm max/min, 0.1 to 2.5 V, 10 mV steps) | <= 1.4 | 1.271 | 1.262 | 1.353 | gm | extracted |
| gm_ratio_mismatch (10 samples at typ) | <= 1.4 | 1.263 to 1.283 | | | gm | extracted |
| phase_margin (unity gain, next stages as in use, worst 0.1 to 2.5 V; tracking / sampler open) | >= 55 deg | 74.5 / 82.1 | 76.2 / 83.5 | 71.9 / 79.3 | stab | extracted |
| noise (estimate: .noise plus kT/C at the searched trim, worst of 0.1 / 1.3 / 2.5 V) | <= 500 uV | 371.3 | 366.1 | 386.0 | noise | extracted |
| noise_stretch | <= 300 uV | 371.3 | 366.1 | 386.0 (missed, stretch) | noise | extracted |
| function_typ (\|code(1.3 V) - 502\|, controller acting) | <= 25 LSB | 7 | | | conv | extracted |
| function | <= 50 LSB | 7 | 24 | 22 | conv | extracted |
| conv_linearity (endpoint fit 0.2 / 2.4 V, at 1.3 and 1.9 V, integer codes) | <= 1.5 LSB | 0.27 | 0.45 | 0.50 | conv | extracted |
| the same on fractional codes (crossing time, printed beside it) | | 0.087 | 0.100 | 0.162 | conv | extracted |
| conv_linearity_mismatch (4 samples at typ; fractional beside it) | <= 1.5 LSB | 0.18 to 0.73 (0.12 to 0.18) | | | conv | extracted |
| test_mode (test-mode code against VDDA/2 at the pin) | <= 2 LSB | 0 | 0 | 0 | conv | extracted |
| divider midpoint against VDDA/2 (DR-11, printed) | | 0.035 LSB | 0.078 LSB | 0.022 LSB | conv | extracted |
| code(0.1 V) >= 8, code(2.5 V) <= 1015, trim code (DR-2, printed) | | 22, 968, 7 | 20, 935, 11 | 21, 939, 4 | conv | extracted |
| project: second_frame (1.3 V after a 2.8 V frame, VDDA 20 us after VDDD, against a first frame) | <= 1 LSB | 0 | 0 | 0 | conv | extracted |
| supply_current (both rails, over a frame, logic in transistors) | <= 300 uA | 176.1 (analog 162.7 + logic 13.4) | | | power | extracted |
| startup (settle after VDDA passes 90 %, fast and slow ramps, a dip) | <= 20 us | 10.78 | 10.89 | 10.75 | startup | schematic |
| project: fixed_trim_top (code of 2.5 V, trim kept from 27 C, 3.3 V; VDDA 3.0 / 3.6 V) | <= 1015 | 970 / 966 | 935 / 931 | 943 / 939 | drift | extracted |
| project: fixed_trim_slope (slope change at a kept trim; VDDA 3.0 / 3.6 V) | <= 3 % | 0.19 / 0.26 | 0.25 / 0.69 | 0.64 / 0.13 | drift | extracted |
| project: headroom_ramp (ramp bow at 2.73 V, trim 15) | <= 0.1 LSB | 0.029 | 0.027 | 0.054 | headroom | schematic |
| project: headroom_buffer (error change 2.5 to 2.73 V; slow only) | <= 0.05 LSB | | 0.0003 | | headroom | extracted |
| project: headroom_comparator (delay change 2.5 to 2.73 V) | <= 12 ns | 3.58 | 0.001 | 0.17 | headroom | schematic |
| project: cmp_delay (DR-6, worst over 0.1 to 2.5 V) | <= 60 ns | 45.7 | 45.6 | 47.7 | cmp_delay | schematic |
| project: cmp_delay_change (DR-6) | <= 12 ns | 5.3 | 5.7 | 5.8 | cmp_delay | schematic |
| project: level_shift_up / _down (VDDA 3.0 / 3.6 V against VDDD 1.08 / 1.32 V) | works | all 4 | all 4 | all 4 | lsu | schematic |
| project: hold_error (DR-5, nonlinear part over 25 levels, from bout before the gate opens) | <= 0.05 LSB | 0.030 | 0.019 | 0.044 | hold | extracted |
| project: hold_crossing_time (DR-5) | <= 0.05 LSB | 0.037 | 0.022 | **0.114, missed** | hold | extracted |
| project: offset_linearity_mismatch (buffer plus comparator offset, residual at 1.3 / 1.9 V after the endpoint line, 3 sigma of 30 samples at typ) | <= 0.5 LSB | **1.25, missed** | | | offset | extracted |
| project: trim_cross_spare (codes to spare, passives of the other end) | >= 1 | | 1 | 1 | trim | extracted |
| project: function_cross (\|code(1.3 V) - 502\|, passives of the other end) | <= 50 LSB | | 20 | 19 | trim | extracted |
| dnl, inl, inl_stretch, model_agreement | | not built (model) | | | | model |
| logic_bench, logic_reset, flow_routed, flow_slack | | not built | | | | |

The drawn buffer alone (`signoff run signoff/etal_buf.toml`, same CI run) ends SIGNOFF PASS:
DRC clean, LVS matched, extraction 3,380 fF of wiring, gm_ratio extracted within 1.4 at the
three corners, and both planted faults caught (the PMOS 1:3 mirror sized 1:1 fails gm_ratio;
a finger of the PMOS pair wired to the other side fails LVS). The cell measures 170.7 x 365.0
um (62,318 um2).

![etal_buf layout](doc/plots/etal_buf_layout.png)

Open items, each with its reason, are in signoff/pending (CI prints it): the model and
everything that hangs on it, the logic bench, the reset test, the flow, circuit fault 2 and the
logic fault; the crossing-time row at the fast corner (doc/failures/203) and the offset-change
row (doc/failures/503), each after the attempts its note records. The design review tables are
doc/review.md (DR-1 to DR-13) and doc/design_review.rst (the second review's cases and RV-1 to
RV-9); each design failure met on the way has a note in doc/failures/. The datasheet is
doc/datasheet.md.

## Set-up

The project needs the machine's EDA image: ngspice 45 with XSPICE d_cosim, Verilator, Icarus
Verilog, Yosys, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
(`signoff help`). `signoff` judges every figure against the locked rows of the specification;
its last line is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that
everything that failed is on signoff/pending).

Convert a voltage at typical (the trim search, then one frame a level, 0 to 2.8 V, test mode
and VDDA/2; codes and figures are printed):

    make conv

Pass the tests (what CI runs: the Python tests, the controller's self-check in Icarus, the
buffer's layout and its rule check, then the whole sign-off, `signoff run` of
signoff/etal_buf.toml and of signoff/etal.toml; `.ci/run` also installs the Python packages
and prints the pending list):

    make test

## CI time (DR-12)

The whole CI run of section "Results" (`.ci/run` in a fresh clone with an empty HOME, installs
included, on this machine's 8 cores; `signoff run` runs benches side by side, one thread a
ngspice run) took 19 min 24 s of wall time and 137.6 core-minutes (8190.8 s user plus 66.7 s
system, from `/usr/bin/time -v`), and ended SIGNOFF OPEN, everything that failed being on
signoff/pending. On a machine of 2 cores that is about 70 minutes of wall time. A repeat on
commit 7b56904 (a .nodeset in the headroom deck, doc/failures/504, and the documents) gave the
same figures in 19 min 10 s and 137.3 core-minutes, and ended the same way.

The table below splits the core-minutes by bench. signoff does not time each run's CPU, so
each bench's share is its runs' wall time (from the run folders' file times, with the other
runs beside it) over the sum of all of them, applied to the 135 core-minutes of the sign-off
run (the Python tests, the controller's self-check, the layout, its rule check and the
buffer's own sign-off took about 3). Ramp runs that two benches of one run need alike run once
(benches/conv.shared_run); 22 were shared in this run.

| bench | runs | core-minutes (share) | what a run is |
|---|---|---|---|
| conv | 3 corners + 4 mismatch samples | 49 | trim search (2 to 4 ramp runs), then 10 frames and a two-frame run (4 frames in a sample) in a pool of 5 |
| hold | 3 | 30 | 25 levels in a pool of 3 |
| noise | 3 | 16 | trim search, then one deck, three levels, each source once |
| power | 1 (typ) | 8.5 | trim search, two analog frames, 64 clocks of the gate-level controller |
| drift | 3 corners x 2 supplies | 7 | trim search at 27 C and 3.3 V, a ramp run, a 2.5 V frame |
| offset | 30 mismatch samples | 6 | DC sweeps of the trip at four levels |
| startup, lsu, stab | 3, 12, 3 | 4, 4, 3 | one transient; both shifters at 4 supply pairs; 32 levels of AC |
| trim | 2 (slow, fast) | 3 | trim walk with the passives of the other end, a 1.3 V frame |
| cmp_delay, gm, headroom | 3, 13, 3 | 2, 2, 1 | |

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
