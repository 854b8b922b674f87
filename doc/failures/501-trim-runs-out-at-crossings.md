# 501: the ramp trim ran out where fast transistors meet slow passives

Seen: design review RV-1 (first landing), ff with rppd and cap_cmim at wcs, 85 C, VDDA 3.0 V: trim
15 gave 28.6 mV/us against the 32.0 mV/us that 2.6 V in 1040 clocks needs; conv there at 3.6 V
read code(1.3 V) 556 (`function` 54 LSB) and 1023 at 2.4 and 2.5 V. At ss with bcs, 0 C, trim 15
gave 52.6 mV/us: the slope at one code spans 1.85:1 over the crossings.
Cause: a linear trim of 20 + code units covers 1.75:1, centred low; a linear trim wide enough
would need steps near 7 % at its low end.
Fix: etal_ramp's trim is a ratio, I_R = ib (71 + 2k)/(150 - 3k): each code adds output width and
takes master width, so the steps stay 4.8 to 4.9 % over 2.03:1. The crossings pick codes 1 and
14 (benches/crossings.py, doc/crossings.md).
Guard: the project rows trim_cross_spare and function_cross (benches/trim.py) at slow and fast.
