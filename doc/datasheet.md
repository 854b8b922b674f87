# ETAL datasheet (first cut, schematic)

10-bit, 10 kS/s single-slope ADC channel, IHP SG13G2: sg13_hv devices on VDDA, sg13g2_stdcell
controller on VDDD. Every figure here comes from the whole sign-off run
`signoff run signoff/etal.toml` of 2026-12-25, on the schematic (no block is drawn yet), unless
it says otherwise. Figures of the model, the layout and the flow do not exist yet.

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
| code of 1.3 V (ideal 502), after the trim search | 495 | 494 | 480 | within 25 at typ, 50 at every corner |
| code of 0.1 V / 2.5 V | 22 / 969 | 22 / 966 | 21 / 939 | >= 8 / <= 1015 |
| trim code chosen | 9 | 14 | 5 | 0 to 15 |
| linearity at 1.3 and 1.9 V, endpoint fit 0.2 / 2.4 V (integer / fractional) | 0.27 / 0.049 LSB | 0.18 / 0.090 LSB | 0.36 / 0.129 LSB | 1.5 LSB |
| test-mode code against VDDA/2 at the pin | 0 LSB | 0 LSB | 0 LSB | 2 LSB |
| channel noise, estimate (.noise plus kT/C) | 386 uV | 342 uV | 448 uV | 500 uV (stretch 300) |
| buffer gm max/min over 0.1 to 2.5 V | 1.245 | 1.241 | 1.315 | 1.4 |
| buffer phase margin, worst over 0.1 to 2.5 V | 76.6 deg | 78.3 deg | 74.3 deg | 55 deg |
| comparator delay on the ramp, worst / change over CM | 45.7 / 5.3 ns | 45.6 / 5.7 ns | 47.7 / 5.8 ns | 60 / 12 ns |
| bias start-up (settle after VDDA passes 90 %) | 10.8 us | 10.9 us | 10.8 us | 20 us |
| supply current, both rails, over a frame | 175.9 uA | | | 300 uA at typ |

Over 10 mismatch samples at typical the gm ratio lies between 1.231 and 1.301; over 4 the
linearity error lies between 0.27 and 1.0 LSB (fractional 0.35 to 0.65 LSB). On a chip trimmed
once at 27 C and 3.3 V the ramp slope moves 0.75 % at most over the corners' temperatures and
VDDA 3.0 / 3.6 V, and 2.5 V reads 939 to 970.

Not met yet: the crossing time's nonlinear part at the fast corner, 0.125 clock against the
0.05 of the design review's DR-5 budget (doc/failures/203); the noise stretch (300 uV).

## Power-up and supply dips

The controller runs from VDDD and cannot see VDDA. The first frame after reset raises no eoc,
so a VDDA that comes up late is covered as long as the bias has settled before the second
frame starts. The following rules apply:

1. VDDA must have been within 3.0 to 3.6 V for 20 us when the second frame after the release
   of rst_n starts, 100 us after the release. The bias settles within 11.4 us of VDDA passing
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

Both plots are made by doc/plots/make_plots.py from the gm and cmp_delay tables of the whole
sign-off run (build/signoff/etal/spec/gm and .../cmp_delay); their captions name the run.
