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
| etal_buf | ip/etal_buf.spice | two-stage Miller buffer, complementary pairs, current switches on replica Vgs stacks, 1:3 mirrors |
| etal_smp | ip/etal_smp.spice | CMOS transmission gate onto a 4 pF cap_cmim |
| etal_ramp | ip/etal_ramp.spice | cascoded PMOS source with 4-bit trim onto 20 pF, reset, break-before-make balance and ramp switches |
| etal_cmp | ip/etal_cmp.spice | two-stage continuous-time comparator, NMOS and PMOS input pairs, current-limited output |
| etal_lsu, etal_lsd | ip/etal_lsu.spice, ip/etal_lsd.spice | level shifters 1.2 V to 3.3 V (true and complement) and back |
| etal_tmux | ip/etal_tmux.spice | input selector and the rppd test divider with matched switches in both arms |
| etal_adc | ip/etal_adc.spice | the analog top (not a leaf) |
| etal_ctrl | rtl/etal_ctrl.sv | frame counter, two-flop synchroniser, code register, test-mode register |

## Results

RESULTS_TABLE

## Set-up

The project needs the machine's EDA image: ngspice 45 with XSPICE d_cosim, Verilator, Icarus
Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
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

CI_TIME_TABLE

## Layout of the repository

`ip/` one block a file; `benches/` ngspice decks and the command benches (conv, drift: Python
that writes and runs decks); `etal/` the Python measurements with their tests in `etal/tests/`;
`rtl/` the controller; `tb/` its Icarus self-check; `flow/` its synthesis onto sg13g2_stdcell;
`signoff/` the configuration (etal.toml), the copied locked rows (etal.limits.toml) and the
pending list; `doc/` the review tables, failure notes and plots.
