# ETAL datasheet

## 1. Description

ETAL is a 10-bit, 10 kS/s single-slope ADC channel for slow sensor voltages over 0.1 to 2.5 V,
built in IHP SG13G2. The analog part runs on sg13_hv devices from VDDA (3.0 to 3.6 V), and the
controller is synthesisable SystemVerilog on sg13g2_stdcell at VDDD (1.08 to 1.32 V). The input
buffer is a two-stage rail-to-rail amplifier in unity gain whose input-stage gm is regulated by
current switches and 1:3 mirrors, so that a pair working alone near a rail carries four times
its tail current. The held input and a trimmed ramp on 20 pF meet in a continuous-time
comparator that is auto-zeroed while it is balanced, and the controller counts clocks until
they cross. A test pin
switches the buffer input to an on-chip divider at VDDA/2, so a production tester checks the
channel from digital pins alone.

Every figure in this datasheet comes from the whole CI run of 2026-12-26 03:42 (`.ci/run` in a
fresh clone of commit 8917229, with an empty HOME), unless it names another run. In that run the
buffer and the comparator were simulated from their drawn layouts (extracted, capacitance only),
the other analog blocks from their schematics with junction areas and estimated wire loads, the
controller as RTL through d_cosim, and the system linearity on the real-number model.

## 2. Ports

The analog top ip/etal_adc.spice and the controller rtl/etal_ctrl.sv have the ports below. The
controller's outputs smp, rrst, tst_o and trim_o drive the analog top's smp, rrst, tst and trim
inputs, and the analog top's cmp drives the controller's cmp.

| port | block | direction | level | function |
|---|---|---|---|---|
| vdda, vssa | etal_adc | supply | 3.0 to 3.6 V | analog rail; vssa is also the logic ground |
| vddd | etal_adc, etal_ctrl | supply | 1.08 to 1.32 V | logic rail, low side of the level shifters |
| vin | etal_adc | in | 0 to VDDA | input, converted over 0.1 to 2.5 V |
| smp, rrst, tst, trim[3:0] | etal_adc | in | VDDD | controls from etal_ctrl |
| cmp | etal_adc | out | VDDD | 1 when the ramp is above the held input |
| clk | etal_ctrl | in | VDDD | 12.8 MHz clock |
| rst_n | etal_ctrl | in | VDDD | asynchronous reset, active low, released through two flops |
| tst | etal_ctrl | in | VDDD | test mode request, taken at the next frame start |
| trim[3:0] | etal_ctrl | in | VDDD | ramp trim code, taken at the next frame start |
| code[9:0] | etal_ctrl | out | VDDD | result of the last frame, updated at clock 1260 |
| eoc | etal_ctrl | out | VDDD | one clock high at clock 1260, not in the first frame after reset |

## 3. Operating conditions

The channel is specified over the conditions below. The three corners that every figure is given
at are typ (tt, 3.3 V, 27 C, typical passives), slow (ss, 3.0 V, 0 C, rppd and cap_cmim at wcs)
and fast (ff, 3.6 V, 85 C, rppd and cap_cmim at bcs), with VDDD at 1.2, 1.08 and 1.32 V.

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 85 | C |
| input range converted | 0.1 | | 2.5 | V |
| clock | | 12.8 | | MHz |
| conversion rate | | 10 | | kS/s |

## 4. Frame timing

A conversion is a frame of 1280 clocks (100 us). Clock k is the clock period in which the frame
counter holds k. The controller's outputs change on the rising edge that begins a clock, as the
table gives.

| clocks | smp | rrst | counter | what happens |
|---|---|---|---|---|
| 0 to 199 | 1 | 1 | held | the buffer tracks the input onto C_H; the comparator is balanced on the buffer and auto-zeroed; tst and trim are taken at clock 0 |
| 200 to 215 | 0 | 1 | held | hold; the sampler's pedestal settles; the comparator goes on zeroing with its ramp input on the buffer |
| 216 to 235 | 0 | 0 | held | rrst falls: the comparator's first storage switch opens at once, its second 143 to 197 ns later, the balance switch 90 to 119 ns after that, then the ramp runs from about 0.05 V (lead) |
| 236 to 1259 | 0 | 0 | count 0 to 1023 | the code is the count at the first synchronised sample of cmp = 1 |
| 1260 to 1279 | 0 | 1 | held | code and eoc update at clock 1260; C_R is reset |

The value converted is the buffer's output at the instant the comparator's second storage
switch opens, early in clock 216: the comparator stores its own offset and the difference
between the buffer's output and the held value there, so the sampler's pedestal leaves the
conversion, and the held value sets only the comparator's common mode. While it is zeroing
(from clock 1260 to the start of clock 216) cmp reads 1, which the controller ignores until
clock 236. cmp already 1 at count 0 gives code 0, and no cmp = 1 by the end of clock 1259 gives
code 1023.
The ideal code of an input v is (v - 0.05 V) / 2.490 mV, so 1.3 V is code 502. The comparator's
delay, the level shifters and the two-flop synchroniser add a few counts, which fall in the
offset. After rst_n rises, the reset synchroniser holds the controller for two more rising
edges, and the third rising edge starts clock 0 of the first frame.

## 5. Trim procedure

The ramp current is I_R = ib (71 + 2k) / (150 - 3k) for trim code k from 0 to 15, in steps of
4.8 to 4.9 %, 2.03:1 over the range. The trim must be searched once a chip: pick the lowest code
whose ramp reaches 2.6 V within 1040 clocks of its release (20 clocks of lead and 1024 counts,
less about 4 clocks of fixed delay). Then the top of the range is kept, and the gain lies
between 0 and one step (+4.9 %) above nominal. The benches search the trim on the ramp alone.
From the pins, the nearest equivalent is the lowest code at which an input of 2.6 V reads below
1023; that procedure was not run here. Trim and tst written at any time take effect at the next
frame start. The codes that the search picked in the CI run of 2026-12-26 03:42 are given below.

| corner | typ | slow | fast |
|---|---|---|---|
| trim code searched | 7 | 11 | 4 |
| code of 2.5 V at that trim | 968 | 935 | 939 |
| code of 2.5 V at a trim kept from 27 C and 3.3 V, VDDA 3.0 / 3.6 V | 970 / 966 | 935 / 931 | 943 / 939 |

## 6. Test mode

With tst high at a frame start, the frame converts the midpoint of an on-chip divider of two 110
kOhm rppd resistors across VDDA instead of vin, and draws 15 uA more from VDDA. Both arms of the
divider have the same switch, so the midpoint stays at VDDA/2. A tester compares the test-mode
code with the code that an external input at VDDA/2 gives. The test_mode figure of section 8 is
that difference.

## 7. Power-up and supply dips

The controller runs from VDDD and cannot see VDDA. The first frame after reset raises no eoc, so
a VDDA that comes up late is covered as long as the bias has settled before the second frame
starts. The following rules apply:

1. VDDA must have been within 3.0 to 3.6 V for 20 us when the second frame after the release
   of rst_n starts. The bias settles within 10.9 us of VDDA passing 90 % (startup row). The
   conv bench runs VDDA rising 20 us after VDDD and the release: frame 1 (2.8 V) raises no
   eoc, and frame 2 (1.3 V) gives the code of a first frame at 1.3 V within 1 LSB.
2. After a VDDA dip below 3.0 V, rst_n must be held low until VDDA has been back in range for
   20 us. A frame during which VDDA dipped gives a wrong code with eoc, and the channel cannot
   flag it.

## 8. Characteristics

Table 8.1 gives every figure of the channel at the three corners, with its limit, its view and
the bench that made it. Rows marked (project) are this design's own rows, from its design
review. Where a row runs mismatch samples, the spread of the samples at typ is given. Figures in
bold miss their limit and stand in signoff/pending with their recorded attempts.

Table 8.1. Channel characteristics (the CI run of 2026-12-26 03:42).

| figure | min | typ | max | limit | view | bench |
|---|---|---|---|---|---|---|
| buffer gm max/min, 0.1 to 2.5 V, 10 mV steps | 1.263 (slow) | 1.273 | 1.353 (fast) | <= 1.4 | extracted | gm |
| the same, 10 mismatch samples at typ | 1.268 |  | 1.285 | <= 1.4 | extracted | gm |
| buffer phase margin, worst over 0.1 to 2.5 V, tracking, comparator decided | 71.7 (fast) | 74.3 | 76.1 (slow) |  | extracted | stab |
| the same, sampler open | 79.1 (fast) | 81.9 | 83.3 (slow) |  | extracted | stab |
| the same with the comparator balanced and zeroing, tracking (worst of all cases: phase_margin) | 71.1 (fast) | 73.7 | 75.5 (slow) | >= 55 deg | extracted | stab |
| the same, comparator balanced, sampler open | 78.8 (fast) | 81.7 | 83.2 (slow) |  | extracted | stab |
| channel noise, estimate, worst of 0.1 / 1.3 / 2.5 V | 370.6 (slow) | 372.8 | 387.6 (fast) | <= 500 uV (stretch 300) | extracted | noise |
| \|code(1.3 V) - 502\| after the trim search | 7 (typ) | 7 | 24 (slow) | <= 25 at typ, <= 50 | extracted | conv |
| linearity at 1.3 and 1.9 V, endpoint fit through 0.2 and 2.4 V | 0.50 (typ) | 0.50 | 0.55 (slow) | <= 1.5 LSB | extracted | conv |
| the same, 4 mismatch samples at typ | 0.50 |  | 1.00 | <= 1.5 LSB | extracted | conv |
| the same on fractional codes (crossing time) | 0.040 (typ) | 0.040 | 0.059 (slow) |  | extracted | conv |
| test-mode code against VDDA/2 at the pin | 0 (typ) | 0 | 0 (typ) | <= 2 LSB | extracted | conv |
| divider midpoint against VDDA/2 | 0.022 (fast) | 0.034 | 0.078 (slow) |  | extracted | conv |
| code of 0.1 V / 2.5 V | 21 (slow) / 935 (slow) | 22 / 968 | 22 (typ) / 968 (typ) | >= 8 / <= 1015 | extracted | conv |
| second frame at 1.3 V after 2.8 V, VDDA 20 us late (project) | 0 (typ) | 0 | 0 (typ) | <= 1 LSB | extracted | conv |
| DNL, 1024-code histogram, about 100 conversions a code | 0.130 (typ) | 0.130 | 0.159 (slow) | <= 0.5 LSB | model | model |
| its counting sigma a code, at the noisiest level | 0.042 (slow) | 0.042 | 0.043 (fast) |  | model | model |
| DNL of the same ramp without the noise draw | 0.007 (slow) | 0.007 | 0.010 (fast) |  | model | model |
| INL, endpoint | 0.166 (slow) | 0.187 | 0.264 (fast) | <= 1 LSB (stretch 0.5) | model | model |
| INL without the noise draw (counting sigma at a transition beside it) | 0.117 (slow) / 0.030 (typ) | 0.125 / 0.030 | 0.196 (fast) / 0.030 (fast) |  | model | model |
| model linearity at 1.3 and 1.9 V on crossing times, endpoint fit through 0.2 and 2.4 V | 0.094 (typ) | 0.094 | 0.125 (fast) |  | model | model |
| \|model code - transistor code\| at 1.3 V, same trim (crossing times beside it) | 0 (typ) / 0.031 (slow) | 0 / 0.031 | 0 (typ) / 0.045 (fast) | <= 1 LSB | model, extracted | model |
| noise a conversion in the model at 1.3 V / largest over the levels (each its own count window) | 256 (slow) / 394 (slow) | 268 / 395 | 293 (fast) / 409 (fast) |  | extracted | model |
| supply current, both rails, over a frame, worst end of the range |  | 188.5 |  | <= 300 uA at typ | extracted | power |
| bias start-up, after VDDA passes 90 % | 10.74 (fast) | 10.77 | 10.88 (slow) | <= 20 us | schematic | startup |
| comparator delay on the ramp after its auto-zero, worst over common mode (project) | 49.7 (slow) | 51.5 | 55.0 (fast) | <= 60 ns | extracted | cmp_delay |
| its change over common mode (project) | 6.2 (slow) | 7.0 | 7.4 (fast) | <= 12 ns | extracted | cmp_delay |
| output edges less one on a 0.1 mV/us ramp after the auto-zero, 0.1 / 1.3 / 2.5 V (project) | 0 (typ) | 0 | 0 (typ) | 0 | extracted | cmp_edge |
| trip against the held input after the auto-zero, worst level, mV (project) | 0.0072 (fast) | 0.0079 | 0.0079 (typ) | <= 0.1 mV | extracted | cmp_edge |
| time from S2 opening to the balance switch opening, ns (project) | 84.9 (fast) | 91.7 | 112.2 (slow) | >= 40 ns | extracted | cmp_edge |
| hold error against bout at S2's opening, nonlinear part over 25 levels (project) | 0.0083 (slow) | 0.0089 | 0.0139 (fast) | <= 0.05 LSB | extracted | hold |
| crossing time, nonlinear part over 25 levels (project) | 0.0219 (typ) | 0.0219 | 0.0361 (slow) | <= 0.05 clock | extracted | hold |
| offset residual at 1.3 / 1.9 V after the endpoint line, 3 sigma of 30 samples at typ (project) |  | 0.382 |  | <= 0.5 LSB | extracted | offset |
| ramp slope change at a kept trim, VDDA 3.0 / 3.6 V (project) | 0.15 | 0.18 / 0.25 | 0.67 | <= 3 % | extracted | drift |
| ramp bow at 2.73 V, trim 15 (project) | 0.008 (slow) | 0.008 | 0.023 (fast) | <= 0.1 LSB | schematic | headroom |
| buffer error change 2.5 to 2.73 V, slow (project) |  | 0.0003 |  | <= 0.05 LSB | extracted | headroom |
| comparator delay change 2.5 to 2.73 V (project) | 0.006 (slow) | 3.979 | 3.979 (typ) | <= 12 ns | extracted | headroom |
| level shifters at VDDA 3.0 / 3.6 V against VDDD 1.08 / 1.32 V (project) | works | works | works | works | schematic | lsu |
| trim codes to spare, passives of the other end (project) | 1 | | 1 | >= 1 | extracted | trim |
| \|code(1.3 V) - 502\|, passives of the other end (project) | 19 | | 20 | <= 50 LSB | extracted | trim |

Table 8.2 gives the controller's figures.

Table 8.2. Controller (the CI run of 2026-12-26 03:42).

| figure | value | limit | view | bench |
|---|---|---|---|---|
| failed checks of the logic bench around the model (497,719 checks over 45 conversions) | 0 | 0 | RTL, model | logic |
| output bits unknown during and after reset, Icarus (29,814 samples) | 0 | 0 | RTL | reset |
| routing and DRC violations of the routed block (chip density rules apart: 15) | 0 | 0 | routed | flow |
| worst setup and hold slack, slow and fast, 5 % derate (hold at fast) | 0.062 ns | >= 0 ns | routed | flow |
| worst setup slack (an output at slow) / recovery and removal of the synchronised reset | 61.38 / 76.24 and 0.200 ns | >= 0 ns | routed | flow |

The controller is placed and routed by the stock OpenROAD flow on ihp-sg13g2 (flow/config.mk,
flow/run_flow.py, one thread). The routed block holds 204 cells, 45 of them flip-flops, in 3,937
um2 of cell area on a core of 10,048 um2 (39.2 % utilisation). The detailed router leaves no DRC
error or antenna violation, and the flow's KLayout deck reports only its 15 chip density rules,
which the filled chip must meet rather than the block (doc/failures/821). The slack comes from
OpenSTA on the routed netlist and its parasitics, at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty one at a time, with the one parasitic extraction of the flow. The flow's
`make lvs` fails as installed and was not run.

The drawn buffer alone (signoff/etal_buf.toml, same run) is clean in DRC, matches in LVS and
meets its gm ratio extracted at the three corners. The drawn comparator alone
(signoff/etal_cmp.toml, same run) is clean in DRC, matches in LVS and meets its delay after the
auto-zero extracted at the three corners (54.9 ns at its worst, against 60).

The model's DNL and INL come from a histogram of about 100 conversions a code with the noise
draw, so they carry counting noise: one sigma a code of 0.0423 LSB for DNL (about 3.3 times that
at the worst of 1022 codes) and 0.0299 LSB for INL at a transition, from the noise and the
ramp's step (etal.histogram.counting_sigma). The same ramp without the noise draw gives DNL
0.0074 and INL 0.1251 LSB at typ, which is what the tables alone give. The tables step 0.1 V
in the level (10 to 20 mV would be needed to see more), so the model's DNL cannot see offset
structure narrower than about 0.2 V; a planted 10 mV offset step in finer rows moves DNL by
about 1 LSB (etal/tests/test_model.py). The buffer and the other blocks were also run
once at the crossings of the corners, outside CI (doc/crossings.md).

## 9. Curves

The curves below are made by doc/plots/make_plots.py from the tables that the CI run of 2026-12-26 03:42
left in its run folders. Each caption names the run and the view.

![buffer input-stage gm over common mode](plots/gm_vcm.png)

![buffer phase margin over the input](plots/stab_pm.png)

![channel noise lines](plots/noise_lines.png)

![comparator delay and offset over common mode](plots/cmp_delay.png)

![offset over the input, mismatch samples](plots/offset_mismatch.png)

![model transfer and INL](plots/model_transfer.png)

![model histogram DNL](plots/model_dnl.png)

## 10. Layout

The buffer is drawn by layout/etal_buf.tcl from the kit's device generators in Magic and
measures 170.7 x 365.7 um. Each input pair is common-centroid with dummies at both ends, and the
1:3 mirrors and the current switches' replica stacks are interdigitated from one unit. The plot
is made by doc/plots/etal_buf_layout.py from build/layout/etal_buf.gds.

![etal_buf layout](plots/etal_buf_layout.png)

The comparator is drawn by layout/etal_cmp.tcl and measures 61.8 x 310.2 um (19,175 um2). Its
devices sit in rows of units without their own rings, one tap ring a row segment. Both input
pairs are checkerboards over two rows with dummies at both ends, and the mirror XMN3/XMN4 and
the summing stage's sources XMP3/XMP4 are interdigitated from one unit with dummies. The first
storage pair (XCS1A/XCS1B) and its switches S1A/S1B with their charge dummies are mirrored about
the signal axis. The storage capacitors' bottom plates are on the driven nodes o1, o2 and x,
and the floating nodes a1, a2 and x3 each stay in one routing channel with vssa shields beside
them. The decoupling and delay capacitors lie over the device rows. The plot is made by
doc/plots/etal_cmp_layout.py from build/layout/etal_cmp.gds.

![etal_cmp layout](plots/etal_cmp_layout.png)

## 11. Verification

Table 11.1 lists the benches behind the figures. Each runs under `signoff`, at every corner
unless it says otherwise, with one ngspice thread a run.

Table 11.1. Benches.

| bench | what it runs |
|---|---|
| gm | the buffer as a follower with its next stages, input ramped up and down at 10 V/ms; gm from the difference of the two errors, gm = 2 s C_c / (e_up - e_down), in 10 mV steps |
| stab | Middlebrook's voltage injection in the unity-gain loop, 25 levels tracking and 7 with the sampler open, each with the comparator decided and with it balanced and zeroing |
| noise | the corner's trim search, then .noise of each source once (buffer at bout through the comparator's band, the comparator's first stage with its storage loops closed, weighted for two samples at the level's crossing time, ramp current weighted by the level's count window from 1 Hz) plus kT/C of C_R and of the comparator's storage over its first-stage gain, summed as RSS |
| startup | the bias with its loads at a 1 us and a 100 us supply ramp and a dip to 0.5 V |
| conv | the trim search on the ramp alone, then one transistor frame a level with the controller acting through d_cosim, and a two-frame run with VDDA late |
| power | a frame at each end of the range, and the synthesised controller in kit transistors |
| cmp_delay, offset, headroom, lsu | the comparator on the channel's ramp at 25 levels after an auto-zero; buffer and comparator offset at four levels, each an auto-zero then a slow ramp through the trip; linearity up to 2.73 V; both level shifters at four supply pairs |
| cmp_edge | the comparator alone at 0.1, 1.3 and 2.5 V: an auto-zero, the balance switch's timing against S2, then a 0.1 mV/us ramp through the trip, counting output edges |
| hold, drift, trim | 25 levels with bench controls; the slope at a trim kept from 27 C; the trim with the passives of the other end |
| model | the corner's own trim search; tables from transistor runs at that trim (the effective ramp, v(C_R) plus the comparator input's charge over the ramp node's capacitance; offset (bout at the comparator's S2 opening, less the level, plus the trip after an auto-zero) and delay at 28 levels from 0.05 to 2.75 V; the fixed delays; noise at each level with its own count window); a 1.3 V transistor frame; the model's 1.3 V conversion without its noise draw, and its histogram with and without it |
| logic, reset, flow | the controller around the model in Icarus; its reset test in Icarus; the stock OpenROAD flow at slow and fast |

## 12. Open items

No row is missed, and signoff/pending is empty. The noise stretch of 300 uV (a stretch row) is
not met: the estimate is 387.6 uV at its worst corner, mostly the ramp source's line over the
2.5 V level's count window. The ramp, the sampler and the other analog blocks are not drawn yet:
their figures carry estimated wire loads, and the ramp's layout must give its two cascodes
their own n-wells (doc/failures/203).
