# 006: the buffer latched at power-up with a high input

Seen: drift bench at the slow corner, VDDA 3.6 V: 2.5 V read 1023 with the slope within 0.2 %;
the held voltage was 2.936 V. Cut down: the channel's buffer at ss, 0 C, 3.6 V with 2.5 V on
its input from power-up sat at 2.926 V (the same input reached by a slow ramp was followed).
In that state both current switches conducted, the NMOS tail (It plus three times the PMOS
switch's current) outgrew the 15 uA top sources, the NMOS pair's drains fell to 0.29 V and its
tail to 0.16 V, which kept the NMOS switch on: the two switches and 1:3 mirrors are a loop of
gain 9. Fix: a limiter in each switch's path (a copy of the mirror diode on a two-diode stack of
1.3 It) caps what a switch passes at 1.3 It, so the tail can't outgrow the top sources; in use a
switch carries It at most. The same power-up then settles at 2.501 V. Guard: the drift bench at
every corner and VDDA 3.0 / 3.6 V (rows fixed_trim_top, fixed_trim_slope).
