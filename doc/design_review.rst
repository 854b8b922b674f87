Second review of the plan: cases and what was run
=================================================

Two cases from a second reading of the plan and the specification, each checked with the
shortest simulation that would show it. Both held for the plan; what each run showed and the
row that now keeps the case follow.

1. Slope drift at a fixed trim
------------------------------

*Case.* Each corner ran its own trim search, so no bench saw a chip that is trimmed once, at
27 C and 3.3 V, and then used hot or at another supply. With about 1040 counts after the fixed
delays and 2.5 V needing about 1004, a slope 3.5 % low makes 2.5 V read 1023.

*Run.* ``benches/drift.py`` (drift bench): the trim search at the corner's process and passives
but at 27 C and 3.3 V, then the ramp and a 2.5 V frame at the corner's own temperature and at
VDDA 3.0 and 3.6 V. With the first reference (MN1 of etal_bias near IC = 1), at the fast corner
(85 C, 3.6 V) the ramp took 9.3 % longer and 2.5 V read 1023; at 85 C and 3.0 V it did not
reach 2.6 V within 1100 clocks. etal_bias alone at tt: ib_ramp -9.5 % at 85 C, 3.0 V; +4.7 % at
0 C, 3.6 V (doc/failures/005).

*Fix.* MN1 now runs at its zero-temperature-coefficient density, so the voltage across the rppd
resistor no longer falls with temperature. Rows ``fixed_trim_top`` (code of 2.5 V 1015 or less)
and ``fixed_trim_slope`` (slope change 3 % or less) run the drift bench at every corner and at
VDDA 3.0 and 3.6 V. Figures (whole sign-off run of 2026-12-25): 2.5 V reads 970 / 966 at typ, 966 / 962 at
slow and 943 / 939 at fast (VDDA 3.0 / 3.6 V); the slope moves 0.19 to 0.75 %. The same rows
found a second fault: at slow and 3.6 V the buffer latched at power-up (doc/failures/006),
fixed with limiters in its current switches.

2. Headroom above 2.6 V
-----------------------

*Case.* At the trim's top gain (+5 %) code 1023 lies near 1040 x 2.490 mV x 1.05 = 2.72 V, which
the 1024-code histogram reaches; at the slow corner (VDDA 3.0 V, 0 C) that leaves 0.27 V across
the ramp's cascoded source, while the budgets asked for linearity only to 2.6 V.

*Run.* ``benches/headroom.sp`` at the slow corner: etal_ramp at trim 15 (its highest current)
bows 0.029 LSB at 2.73 V against the line through its 0.5 and 2.0 V crossings (0.021 LSB at
2.6 V); the buffer's follower error changes by 0.0017 LSB from 2.5 to 2.73 V; the comparator's
delay on the 31.9 mV/us ramp changes by 0.011 ns (44.3 ns at both levels). The circuits already
met the tighter budget. The rows ``headroom_ramp`` (0.10 LSB) and ``headroom_comparator``
(12 ns) keep it at every corner, ``headroom_buffer`` (0.05 LSB) at the slow corner, where the
case lies: at the fast corner (VDDA 3.6 V) the buffer's PMOS pair hands over between 2.5 and
2.73 V and its error changes by 0.086 LSB there (whole sign-off run of 2026-12-25), an offset
step between input regions that the linearity budget counts (DR-4), not a loss of headroom.
With etal_bias in the bench (the figures above came from bench bias sources) the whole run
gives, at typical, slow and fast: ramp bow 0.032 / 0.031 / 0.061 LSB at 2.73 V, comparator
delay change 3.6 / 0.002 / 0.17 ns.
