# ETAL: 10-bit, 10 kS/s single-slope ADC channel in IHP SG13G2

## 1. Description

ETAL is product IP for the sensor hub of a wearable: one single-slope ADC channel that digitises
slow sensor voltages (thermistor dividers, electrodermal bridges) over 0.1 to 2.5 V with 10 bits
at 10 kS/s, for channel noise under 500 uV rms. Its analog part runs on sg13_hv devices from a
3.3 V rail (3.0 to 3.6 V, 0 to 85 C), and its controller is synthesisable SystemVerilog for
sg13g2_stdcell at 1.2 V. The input buffer is a rail-to-rail amplifier whose input-stage gm is
regulated by current switches and 1:3 mirrors, so that whichever input pair is alone carries
four times its tail current. A test pin switches the buffer's input to an on-chip divider at
VDDA/2, so a production tester checks the channel from digital pins alone. The datasheet is
doc/datasheet.md.

## 2. Block diagram

The diagram shows the signal path from the input pin to the controller.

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
ramp lead, 1024 of counting and 20 of ramp reset. The code is the count at the first
synchronised sample with cmp = 1. While the ramp is held in reset the comparator's ramp input
sits on the buffer output, and the comparator is auto-zeroed there: it stores its own offset and
the difference between the buffer's output and the held value, so the channel converts the
buffer's output at the instant the second storage switch opens (early in clock 216), and every
gate charge that the ramp input moves at the release returns at the crossing. The blocks are
listed below, one file each.

| block | file | what it is |
|---|---|---|
| etal_bias | ip/etal_bias.spice | Vgs/R self-biased reference on rppd, start-up that turns off |
| etal_buf | ip/etal_buf.spice, layout/etal_buf.tcl | two-stage Miller buffer, complementary pairs, current switches on replica Vgs stacks, 1:3 mirrors; drawn (170.7 x 365.7 um) |
| etal_smp | ip/etal_smp.spice | CMOS transmission gate onto a 4 pF cap_cmim |
| etal_ramp | ip/etal_ramp.spice | cascoded PMOS source with a 4-bit ratio trim onto 20 pF, reset, balance and ramp switches |
| etal_cmp | ip/etal_cmp.spice, layout/etal_cmp.tcl | continuous-time comparator, NMOS and PMOS input pairs, auto-zeroed after stages 1 and 2 while the ramp is held; drawn (61.8 x 310.2 um) |
| etal_lsu, etal_lsd | ip/etal_lsu.spice, ip/etal_lsd.spice | level shifters 1.2 V to 3.3 V (true and complement) and back |
| etal_tmux | ip/etal_tmux.spice | input selector and the rppd test divider with matched switches |
| etal_adc | ip/etal_adc.spice | the analog top (not a leaf) |
| etal_ctrl | rtl/etal_ctrl.sv | frame counter, reset and comparator synchronisers, code and test-mode registers |
| etal_model | model/etal_model.sv | real-number model of the analog channel, from transistor tables |

## 3. Results

The table gives every locked row of the specification as the whole CI run of 2026-12-26 03:42
(`.ci/run` in a fresh clone of commit 8917229, with an empty HOME) measured it. The view column
says whether a figure comes from the model, from schematics or from the extracted blocks: the
buffer and the comparator are drawn, and every channel bench simulates both from their layouts
(extracted, capacitance only); the other analog blocks are schematics with junction areas and
estimated wire loads in every view. The project's own rows, the mismatch spreads and the
controller's flow figures are in the datasheet, section 8.

| row | limit | typ | slow | fast | bench | view |
|---|---|---|---|---|---|---|
| gm_ratio (buffer gm max/min, 0.1 to 2.5 V, 10 mV steps) | <= 1.4 | 1.273 | 1.263 | 1.353 | gm | extracted |
| gm_ratio_mismatch (10 samples at typ) | <= 1.4 | 1.268 to 1.285 | | | gm | extracted |
| phase_margin (unity gain, next stages as in use, comparator decided and balanced, worst over 0.1 to 2.5 V) | >= 55 deg | 73.7 | 75.5 | 71.1 | stab | extracted |
| noise (estimate: .noise plus kT/C at the searched trim, the comparator sampled twice) | <= 500 uV | 372.8 | 370.6 | 387.6 | noise | extracted |
| noise_stretch | <= 300 uV | 372.8 | 370.6 | 387.6 (stretch, missed) | noise | extracted |
| function_typ (\|code(1.3 V) - 502\|, controller acting) | <= 25 LSB | 7 | | | conv | extracted |
| function | <= 50 LSB | 7 | 24 | 22 | conv | extracted |
| conv_linearity (endpoint fit through 0.2 and 2.4 V, codes at 1.3 and 1.9 V) | <= 1.5 LSB | 0.50 | 0.55 | 0.50 | conv | extracted |
| conv_linearity_mismatch (4 samples at typ) | <= 1.5 LSB | 0.50 to 1.00 | | | conv | extracted |
| test_mode (test-mode code against VDDA/2 at the pin) | <= 2 LSB | 0 | 0 | 0 | conv | extracted |
| supply_current (both rails, over a frame, logic in transistors) | <= 300 uA | 188.5 | | | power | extracted |
| startup (settle after VDDA passes 90 %, fast and slow ramps, a dip) | <= 20 us | 10.77 | 10.88 | 10.74 | startup | schematic |
| dnl (1024-code histogram) | <= 0.5 LSB | 0.130 | 0.159 | 0.134 | model | model |
| inl (endpoint) | <= 1 LSB | 0.187 | 0.166 | 0.264 | model | model |
| inl_stretch | <= 0.5 LSB | 0.187 | 0.166 | 0.264 | model | model |
| model_agreement (\|model - transistor code\| at 1.3 V) | <= 1 LSB | 0 | 0 | 0 | model | model, extracted |
| logic_bench (failed checks around the model) | 0 | 0 | | | logic | RTL, model |
| logic_reset (unknown output bits, Icarus) | 0 | 0 | | | reset | RTL |
| flow_routed (routing and DRC violations) | 0 | 0 | | | flow | routed |
| flow_slack (worst setup and hold, slow and fast, 5 % derate) | >= 0 ns | 0.062 | | | flow | routed |

The drawn buffer alone (`signoff run signoff/etal_buf.toml`, same run) and the drawn comparator
alone (`signoff run signoff/etal_cmp.toml`: DRC clean, LVS matched, its delay after the auto-zero
extracted at the three corners, 54.9 ns against 60) each end SIGNOFF PASS, with their
planted faults caught. The channel's configuration (`signoff run signoff/etal.toml`) ends
SIGNOFF PASS, with its planted faults caught: the balance switch opened before S2 fails cmp_az_trip
and cmp_az_order, trim loaded at every clock fails the logic bench, and the ramp's cascode gate
on vssa failed inl in that run (it now aims at headroom_ramp, a shorter bench, after the run). signoff/pending is empty: every row is met, and the noise stretch of 300 uV (a stretch
row, not a limit) is missed at 387.6 uV.

## 4. Set-up

The project needs the machine's EDA image: ngspice 45 with XSPICE d_cosim, Verilator, Icarus
Verilog, Yosys, Magic, OpenROAD with its flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`). `signoff`
judges every figure against the locked rows of the specification, and its last line is the
verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
on signoff/pending.

Convert a voltage at typical (the trim search, then one transistor frame a level from 0 to 2.8
V, test mode and VDDA/2):

    make conv

Pass the tests (what CI runs: the Python tests, the controller's self-check, the buffer's and
the comparator's layouts and their rule check, then `signoff run` of signoff/etal_buf.toml,
signoff/etal_cmp.toml and signoff/etal.toml):

    make test

Other targets are `make` (every build: controller for d_cosim, its benches, the gate netlist,
the routed controller, the buffer's and the comparator's GDS and extractions), `make layout`,
`make extract`, `make flow`, `make model`, `make crossings` (the short benches at the crossings
of the corners, outside CI) and `make signoff`.

## 5. CI time

The whole CI run named in section 3 took 35 min 14 s of wall time on this machine's 8 cores and
199.3 core-minutes (11860.74 s user plus 100.08 s system, from `/usr/bin/time -v`), and ended
with exit code 0. On a machine of 2 cores that is about 102 minutes of wall time, within
CI's 120. No bench shares a result with another: each trim search runs its own ramps in its own
run folder. In that run the planted fault ramp_cascode_gate_vssa reran the model bench at three
corners (about 26 core-minutes at the model's 516 core-seconds a run); it now fails headroom_ramp
instead (1.36 LSB at typ against 0.1, `signoff sim` on a patched copy), a bench of about one
core-minute, which puts the next whole run at about 174 core-minutes, an estimate that no
whole run has measured.

The table below gives each bench's cost. signoff does not time each run's CPU, so the figures
are user plus system core-seconds of one `signoff sim` of the bench at typ with two workers
(`/usr/bin/time -v`, 2026-12-26), on the netlists of the run above unless the bench changed
after it, times its runs. They are estimates, not a split of the whole run.

| bench | runs | core-seconds a run at typ | what a run is |
|---|---|---|---|
| conv | 3 corners + 4 mismatch samples | 403 to 427 | trim search (ramp runs stop at 2.6 V), then 10 frames and a two-frame run (4 frames in a sample) |
| hold | 3 | 430 to 490 | trim search, 25 levels |
| model | 3 (in the run above 3 more under circuit fault ramp_cascode_gate_vssa, which now fails headroom_ramp instead) | 516 | trim search, the noise deck, block tables at 28 levels, a 1.3 V frame, the Verilator histogram with and without the noise draw |
| power | 1 (typ) | 379 to 423 | trim search, two analog frames on the event-list clock, 64 clocks of the gate-level controller |
| noise | 3 | 210 | trim search, then one deck with three levels |
| drift | 3 corners x 2 supplies | 186 for both supplies | trim search at 27 C and 3.3 V, a ramp run, a 2.5 V frame |
| stab | 3 | 138 to 166 | 32 levels of AC, comparator decided and balanced |
| offset | 30 mismatch samples | about 14 a sample | an auto-zero and a slow ramp through the trip at four levels |
| trim | 2 | 72 | trim searches with the passives of the other end |
| cmp_edge, cmp_delay, headroom, startup, lsu, gm | 3 each (lsu 12, gm 13) | under 70 each | short transients and DC sweeps |
| flow, logic, reset, faults | 1 each, 5 faults | about 1.5 for flow and Icarus | OpenROAD flow on one thread; Icarus runs of seconds |

## 6. Repository

The folders hold what follows.

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block |
| rtl/ | the controller |
| model/ | the real-number model and its histogram testbench |
| tb/ | the controller's Icarus benches: self-check, logic bench around the model, reset test |
| benches/ | ngspice decks and the command benches (Python that writes and runs decks) |
| etal/ | the Python measurements, with their tests in etal/tests/ |
| layout/ | the buffer's and the comparator's Magic scripts, their GDS fix-up and the merge of their extracted units |
| flow/ | the controller's synthesis for the power bench and its stock OpenROAD flow |
| signoff/ | the configurations, the copied locked rows and the pending list |
| tests/faults/ | the planted faults, one patch each |
| doc/ | the datasheet, the review table, the crossings, failure notes and plots |

## 7. Documents

The datasheet (doc/datasheet.md) gives ports, timing, the trim, test mode, the power-up rules
and every figure. The review table is doc/design_review.rst, the runs at the crossings of the
corners are in doc/crossings.md, and each design failure met on the way has a note in
doc/failures/.
