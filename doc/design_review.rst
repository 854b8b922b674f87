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
VDDA 3.0 and 3.6 V. Figures (whole CI run of 2026-12-25 14:51, buffer extracted, ratio trim):
2.5 V reads 970 / 966 at typ, 935 / 931 at slow and 943 / 939 at fast (VDDA 3.0 / 3.6 V); the
slope moves 0.13 to 0.69 %. The same rows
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
2.73 V and its error changes by 0.019 LSB there (0.086 LSB before the buffer's loads changed;
whole CI run of 2026-12-25 14:51), an offset
step between input regions that the linearity budget counts (DR-4), not a loss of headroom.
With etal_bias in the bench (the figures above came from bench bias sources) the same run
gives, at typical, slow and fast: ramp bow 0.029 / 0.027 / 0.054 LSB at 2.73 V, comparator
delay change 3.58 / 0.001 / 0.17 ns.

Review of the first landing: RV-1 to RV-9
=========================================

The review of the first landing (design review, section "Review of the first landing") found
nine faults in the channel as first built. The table below gives each with its severity, the fix
made, the test or run that covers it and its status. Figures come from the whole CI run of
2026-12-25 14:51 (``.ci/run`` in a fresh clone of commit 39725a3), with the buffer extracted,
unless they say otherwise. RV-10, the reset synchroniser, comes with the rest of the logic.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 22 16

   * - RV
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - RV-1
     - ff with wcs passives at 85 C: trim 15 gave 28.6 mV/us against the 32.0 needed; conv at
       3.6 V read code(1.3 V) 556 (``function`` 54 LSB) and 1023 at 2.4 and 2.5 V
     - high: two locked rows missed at a crossing
     - etal_ramp's trim made a ratio, I_R = ib (71 + 2k)/(150 - 3k): steps of 4.8 to 4.9 %,
       2.03:1 over 16 codes, centred on the crossings (doc/failures/501); the trim deck holds
       10 ns steps over the bias's start-up (doc/failures/502)
     - ``make crossings`` (doc/crossings.md); project rows trim_cross_spare and function_cross
       (benches/trim.py) at slow and fast
     - held: trim_cross_spare 1 code to spare at slow and fast, function_cross 20 / 19 LSB; at all eight crossings a code with one to spare and 1.3 V within 17 to 26 LSB (doc/crossings.md)
   * - RV-2
     - offset change over the input range under mismatch: 0.27 to 1.0 LSB over four samples
       against 0.05 nominal, from the comparator's mirror and the buffer's folded-cascode
       sources and sinks
     - high: sets conv_linearity's yield
     - buffer: top sources at L = 4 um (four times the area), sinks degenerated by 13 kOhm of
       rppd. Comparator: three attempts at its mirror XMN3/XMN4 (larger, with a capacitor on
       o2, degenerated) either rang in balance or missed cmp_delay, so it keeps 4u/2u
       (doc/failures/503)
     - offset bench (benches/offset.sp, etal/offset.py), project row offset_linearity_mismatch
       (3 sigma of 30 samples at typ); conv_linearity_mismatch
     - partly held: the buffer's part of the residual fell, but offset_linearity_mismatch reads 1.25 LSB against 0.5 and is open (signoff/pending); conv_linearity_mismatch 0.18 to 0.73 LSB over four samples (limit 1.5)
   * - RV-3
     - etal_ctrl loaded trim at any clock: a trim written mid-count read about 15 LSB off at
       2.4 V with eoc raised
     - medium: a wrong code with eoc
     - trim_o is loaded at the frame start, as tst (rtl/etal_ctrl.sv)
     - tb/etal_ctrl_tb.sv: trim written at count 736 of a frame; trim_o checked at every
       mid-period and at the frame start (``make tb-check``)
     - held: the bench passes; the committed controller before the fix fails 3799 of its checks
   * - RV-4
     - hold_crossing_time at fast, 0.125 clock against 0.05 at 0.1 V; the balance switch's NMOS
       charge was named as the cause
     - medium: a project row of the linearity budget
     - attempt 4 of doc/failures/203: the NMOS narrowed from 3 to 1 um (a third of its charge)
       moved the figure from 0.1178 to 0.1171 clock, so the switch's charge is not the cause and
       the NMOS stays at 3 um
     - hold bench at fast
     - missed: 0.114 clock at fast after four recorded attempts; open (signoff/pending)
   * - RV-5
     - stab, gm and headroom loaded the buffer with 50 fF; in use it drives the sampler, the
       balance switch and the comparator's input, and the sampler is open at clocks 200 to 215
       and 1260 to 1279
     - medium: margin not shown for the real load
     - the three benches load the buffer with etal_smp, etal_ramp in reset and etal_cmp; stab
       adds the case with the sampler open and prints the worse of the two
     - stab (pm_track_deg, pm_open_deg, pm_deg), gm, headroom
     - held: phase margin 74.5 / 76.2 / 71.9 deg tracking and 82.1 / 83.5 / 79.3 deg with the sampler open (typ / slow / fast, buffer extracted)
   * - RV-6
     - the hold bench took the held value at smp_h = VDDA/2, after the sampler's PMOS had
       started to open (etal_lsu's complement leads)
     - low: the pedestal was partly missed
     - the reference is bout just before either side of the gate starts to open
       (etal.hold.held_reference, with tests)
     - hold bench (hold_nl_lsb, hold_ped_nl_lsb)
     - held: hold_error 0.030 / 0.019 / 0.044 LSB (limit 0.05)
   * - RV-7
     - every conversion was the first frame after power-up
     - medium: a frame's memory (C_H, the comparator's return from the top) untested
     - conv runs a second frame at 1.3 V after a frame at 2.8 V
     - project row second_frame (conv.second_frame_diff_lsb, at most 1 LSB) at every corner
     - held: the second frame reads the first frame's code of 1.3 V at typ, slow and fast (0 LSB)
   * - RV-8
     - VDDD and rst_n up before VDDA, or a VDDA dip mid-frame: codes from an unsettled bias
       could go out with eoc
     - medium: a wrong first code
     - the rule of the datasheet, section "Power-up and supply dips"; the first frame after
       reset raises no eoc. The case runs in conv's two-frame run, which has the controller
       running (the start-up deck has no controller): VDDA rises 20 us after VDDD and the
       release of rst_n
     - conv: the bench fails if frame 1 raises eoc or frame 2 does not; second_frame
     - held: frame 1 raises no eoc and frame 2 does at typ, slow and fast; rule in doc/datasheet.md
   * - RV-9
     - the noise bench took the ramp line at trim 7 and an 80 us window at every corner
     - low: the noise estimate off by the trim's spread
     - benches/noise.py runs the corner's trim search and sets the deck's trim and the count
       window from it (etal.noise.count_window_s, with tests)
     - noise, noise_stretch
     - held: trims 7 / 11 / 4, windows 77.8 / 75.1 / 75.5 us; noise 371.3 / 366.1 / 386.0 uV (limit 500)
