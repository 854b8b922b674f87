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
sits on the buffer output (pre-balance), so every gate charge that it moves at the ramp's
release returns at the crossing. The blocks are listed below, one file each.

| block | file | what it is |
|---|---|---|
| etal_bias | ip/etal_bias.spice | Vgs/R self-biased reference on rppd, start-up that turns off |
| etal_buf | ip/etal_buf.spice, layout/etal_buf.tcl | two-stage Miller buffer, complementary pairs, current switches on replica Vgs stacks, 1:3 mirrors; drawn (170.7 x 365.7 um) |
| etal_smp | ip/etal_smp.spice | CMOS transmission gate onto a 4 pF cap_cmim |
| etal_ramp | ip/etal_ramp.spice | cascoded PMOS source with a 4-bit ratio trim onto 20 pF, reset, balance and ramp switches |
| etal_cmp | ip/etal_cmp.spice, layout/etal_cmp.tcl | continuous-time comparator, NMOS and PMOS input pairs, auto-zeroed after stages 1 and 2 while the ramp is held; drawn (61.8 x 308.2 um) |
| etal_lsu, etal_lsd | ip/etal_lsu.spice, ip/etal_lsd.spice | level shifters 1.2 V to 3.3 V (true and complement) and back |
| etal_tmux | ip/etal_tmux.spice | input selector and the rppd test divider with matched switches |
| etal_adc | ip/etal_adc.spice | the analog top (not a leaf) |
| etal_ctrl | rtl/etal_ctrl.sv | frame counter, reset and comparator synchronisers, code and test-mode registers |
| etal_model | model/etal_model.sv | real-number model of the analog channel, from transistor tables |

## 3. Results

The table gives every locked row of the specification as the whole CI run of 2026-12-25 19:10
(`.ci/run` in a fresh clone of commit ed355e7, with an empty HOME) measured it. The view column
says whether a figure comes from the model, from schematics or from the extracted buffer (the
other analog blocks are schematics with junction areas and estimated wire loads in every view).
The project's own rows, the mismatch spreads and the controller's flow figures are in the
datasheet, section 8.

| row | limit | typ | slow | fast | bench | view |
|---|---|---|---|---|---|---|
| gm_ratio (buffer gm max/min, 0.1 to 2.5 V, 10 mV steps) | <= 1.4 | 1.271 | 1.262 | 1.353 | gm | extracted |
| gm_ratio_mismatch (10 samples at typ) | <= 1.4 | 1.263 to 1.283 | | | gm | extracted |
| phase_margin (unity gain, next stages as in use, worst over 0.1 to 2.5 V) | >= 55 deg | 74.5 | 76.2 | 71.9 | stab | extracted |
| noise (estimate: .noise plus kT/C at the searched trim) | <= 500 uV | 371.3 | 366.1 | 386.0 | noise | extracted |
| noise_stretch | <= 300 uV | 371.3 | 366.1 | 386.0 (stretch, missed) | noise | extracted |
| function_typ (\|code(1.3 V) - 502\|, controller acting) | <= 25 LSB | 7 | | | conv | extracted |
| function | <= 50 LSB | 7 | 24 | 22 | conv | extracted |
| conv_linearity (endpoint fit through 0.2 and 2.4 V, codes at 1.3 and 1.9 V) | <= 1.5 LSB | 0.27 | 0.45 | 0.50 | conv | extracted |
| conv_linearity_mismatch (4 samples at typ) | <= 1.5 LSB | 0.18 to 0.73 | | | conv | extracted |
| test_mode (test-mode code against VDDA/2 at the pin) | <= 2 LSB | 0 | 0 | 0 | conv | extracted |
| supply_current (both rails, over a frame, logic in transistors) | <= 300 uA | 176.8 | | | power | extracted |
| startup (settle after VDDA passes 90 %, fast and slow ramps, a dip) | <= 20 us | 10.78 | 10.89 | 10.75 | startup | schematic |
| dnl (1024-code histogram) | <= 0.5 LSB | 0.121 | 0.112 | 0.116 | model | model |
| inl (endpoint) | <= 1 LSB | 0.278 | 0.197 | 0.408 | model | model |
| inl_stretch | <= 0.5 LSB | 0.278 | 0.197 | 0.408 | model | model |
| model_agreement (\|model - transistor code\| at 1.3 V) | <= 1 LSB | 0 | 0 | 1 | model | model, extracted |
| logic_bench (failed checks around the model) | 0 | 0 | | | logic | RTL, model |
| logic_reset (unknown output bits, Icarus) | 0 | 0 | | | reset | RTL |
| flow_routed (routing and DRC violations) | 0 | 0 | | | flow | routed |
| flow_slack (worst setup and hold, slow and fast, 5 % derate) | >= 0 ns | 0.062 | | | flow | routed |

The drawn buffer alone (`signoff run signoff/etal_buf.toml`, same run) ends SIGNOFF PASS: DRC
clean, LVS matched, gm_ratio extracted within 1.4 at the three corners, and both of its planted
faults caught. The channel's configuration (`signoff run signoff/etal.toml`) ends SIGNOFF OPEN,
because the two rows below are missed and stand in signoff/pending. Its two planted faults are
caught: trim loaded at every clock fails the logic bench (1,723 failed checks), and the ramp's
cascode gate on vssa fails inl (4.27 to 4.79 LSB).

Two project rows of the design review are missed, each after the attempts that its failure note
records, and stand in signoff/pending: the crossing time's nonlinear part at the fast corner
(0.114 clock against 0.05, doc/failures/203) and the offset residual under mismatch (1.25 LSB
against 0.5 at 3 sigma of 30 samples, doc/failures/503). The review table is
doc/design_review.rst.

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

The whole CI run named in section 3 took 29 min 2 s of wall time on this machine's 8 cores and
186.8 core-minutes (11,088.9 s user plus 119.3 s system, from `/usr/bin/time -v`), and ended
with exit code 0 and SIGNOFF OPEN. On a machine of 2 cores that is about 95 minutes of wall
time, within CI's 120. The sign-off run of signoff/etal.toml took about 183 of those
core-minutes; the installs, Python tests, builds and the buffer's own sign-off took the rest.

A repeat on commit 37be1e0 (documents and the plot script) gave rc 0, the same values.csv, 183.9
core-minutes and 28 min 49 s, and ended the same way.

The table below splits the channel's sign-off by bench. signoff does not time each run's CPU, so
each bench's share is the summed wall time of its ngspice runs (deck written to log closed, from
the run folders' file times) over the sum for all benches, applied to the 181 core-minutes left
after the flow and the Icarus runs, which took about 1.5. Ramp runs that two benches of one run
need alike run once (benches/conv.shared_run).

| bench | runs | core-minutes (share) | what a run is |
|---|---|---|---|
| conv | 3 corners + 4 mismatch samples | 54 | trim search, then 10 frames and a two-frame run (4 frames in a sample), in a pool of 5 |
| hold | 3 | 38 | 25 levels in a pool of 3 |
| noise | 3 | 19 | trim search, then one deck with three levels |
| model | 3, and 3 more under circuit fault 2 | 12 + 10 | trim search, block tables at 28 levels, a 1.3 V frame, the Verilator histogram |
| power | 1 (typ) | 11 | trim search, two analog frames, 64 clocks of the gate-level controller |
| drift | 3 corners x 2 supplies | 8 | trim search at 27 C and 3.3 V, a ramp run, a 2.5 V frame |
| offset | 30 mismatch samples | 8 | DC sweeps of the trip at four levels |
| startup, lsu, stab | 3, 12, 3 | 5, 4, 4 | one transient; both shifters at 4 supply pairs; 32 levels of AC |
| trim, gm, cmp_delay, headroom | 2, 13, 3, 3 | 3, 2, 2, 1 | |
| flow, logic, reset, logic fault | 1 each | about 1.5 in all | OpenROAD flow on one thread; Icarus runs of seconds |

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
