# ETAL datasheet (first cut: buffer drawn, other blocks schematic)

10-bit, 10 kS/s single-slope ADC channel, IHP SG13G2: sg13_hv devices on VDDA, sg13g2_stdcell
controller on VDDD. Every figure here comes from the whole CI run of 2026-12-25 14:51 (`.ci/run`
in a fresh clone of commit 39725a3: `signoff run` of signoff/etal.toml and
signoff/etal_buf.toml), with the buffer extracted from its layout (capacitance only) and every
other block a schematic, unless it says otherwise. Figures of the model and the flow do not
exist yet.

## Pins (etal_adc and etal_ctrl)

| pin | level | direction | what it is |
|---|---|---|---|
| vdda, vssa | 3.0 to 3.6 V | supply | analog rail; vssa is also the logic ground |
| vddd | 1.08 to 1.32 V | supply | logic rail (controller, level shifters' low side) |
| vin | 0.1 to 2.5 V (0 to VDDA) | in | sensor input; 0 V reads 0, above the range reads 1023 |
| clk | VDDD | in | 12.8 MHz; a frame is 1280 clocks (100 us) |
| rst_n | VDDD | in | asynchronous reset; outputs are known during and after it |
| tst | VDDD | in | test mode: the buffer converts the on-chip divider (VDDA/2) from the next frame |
| trim[3:0] | VDDD | in | ramp trim, 0 to 15: I_R = ib (71 + 2 k) / (150 - 3 k), steps of 4.8 to 4.9 %, 2.03:1 over the range; loaded at the frame start |
| code[9:0], eoc | VDDD | out | result of the last frame; eoc one clock at clock 1260, none in the first frame |

## Operating conditions and characteristics

| quantity | typ | slow | fast | limit |
|---|---|---|---|---|
| conditions | tt, 3.3 V, 27 C | ss, 3.0 V, 0 C, wcs R/C | ff, 3.6 V, 85 C, bcs R/C | |
| code of 1.3 V (ideal 502), after the trim search | 495 | 478 | 480 | within 25 at typ, 50 at every corner |
| code of 0.1 V / 2.5 V | 22 / 968 | 20 / 935 | 21 / 939 | >= 8 / <= 1015 |
| trim code chosen | 7 | 11 | 4 | 0 to 15 |
| linearity at 1.3 and 1.9 V, endpoint fit 0.2 / 2.4 V (integer / fractional) | 0.27 / 0.087 LSB | 0.45 / 0.100 LSB | 0.50 / 0.162 LSB | 1.5 LSB |
| test-mode code against VDDA/2 at the pin | 0 LSB | 0 LSB | 0 LSB | 2 LSB |
| code of 1.3 V in a second frame, after 2.8 V and a late VDDA, against a first frame | 0 LSB | 0 LSB | 0 LSB | 1 LSB |
| channel noise, estimate (.noise plus kT/C, at the searched trim) | 371.3 uV | 366.1 uV | 386.0 uV | 500 uV (stretch 300) |
| buffer gm max/min over 0.1 to 2.5 V | 1.271 | 1.262 | 1.353 | 1.4 |
| buffer phase margin, worst over 0.1 to 2.5 V, tracking / sampler open | 74.5 / 82.1 deg | 76.2 / 83.5 deg | 71.9 / 79.3 deg | 55 deg |
| comparator delay on the ramp, worst / change over CM | 45.7 / 5.3 ns | 45.6 / 5.7 ns | 47.7 / 5.8 ns | 60 / 12 ns |
| bias start-up (settle after VDDA passes 90 %) | 10.78 us | 10.89 us | 10.75 us | 20 us |
| supply current, both rails, over a frame | 176.1 uA | | | 300 uA at typ |

Over 10 mismatch samples at typical the gm ratio lies between 1.263 and 1.283; over 4 the
linearity error lies between 0.18 and 0.73 LSB (fractional 0.12 to 0.18 LSB). Over 30 samples
the residual of the buffer and comparator offset at 1.3 and 1.9 V after the endpoint line
reaches 1.25 LSB at 3 sigma. On a chip trimmed once at 27 C and 3.3 V the ramp slope moves
0.69 % at most over the corners' temperatures and VDDA 3.0 / 3.6 V, and 2.5 V reads 931 to
970. The trim covers the crossings of transistors and passives with a code to spare at both
ends (doc/crossings.md).

Not met yet: the crossing time's nonlinear part at the fast corner, 0.114 clock against the
0.05 of the design review's DR-5 budget (doc/failures/203); the offset change over the input
range under mismatch, 1.25 LSB against the 0.5 LSB of the analog chain's linearity budget
(doc/failures/503); the noise stretch (300 uV).

## Layout

The buffer is drawn (layout/etal_buf.tcl, 170.7 x 365.0 um): each input pair common-centroid
with dummies at both ends, the 1:3 mirrors and the current switches' replica stacks
interdigitated from one unit. Its own sign-off passes DRC, LVS and extraction, with gm_ratio
met extracted at every corner.

![etal_buf layout](plots/etal_buf_layout.png)

## Power-up and supply dips

The controller runs from VDDD and cannot see VDDA. The first frame after reset raises no eoc,
so a VDDA that comes up late is covered as long as the bias has settled before the second
frame starts. The following rules apply:

1. VDDA must have been within 3.0 to 3.6 V for 20 us when the second frame after the release
   of rst_n starts, 100 us after the release. The bias settles within 10.9 us of VDDA passing
   90 % (startup row, limit 20 us). VDDA may therefore rise after VDDD and rst_n. The conv
   bench checks VDDA rising 20 us after VDDD and the release: frame 1 (2.8 V) raises no eoc,
   and frame 2 (1.3 V) gives the code of a first frame at 1.3 V within 1 LSB.
2. After a VDDA dip below 3.0 V, hold rst_n low until VDDA has been back in range for 20 us.
   A frame during which VDDA dipped gives a wrong code with eoc, and the channel has no way
   to flag it.
3. Write trim and tst at any time: both are taken at the next frame start.

## Curves

![buffer input-stage gm over common mode, typ, slow, fast](plots/gm_vcm.png)

![comparator delay and offset over common mode, typ, slow, fast](plots/cmp_delay.png)

Both plots are made by doc/plots/make_plots.py from the gm and cmp_delay tables of the whole CI
run named above (build/signoff/etal/spec/gm and .../cmp_delay of that clone); their captions
name the run and the view. The layout plot is made by doc/plots/etal_buf_layout.py from
build/layout/etal_buf.gds.
