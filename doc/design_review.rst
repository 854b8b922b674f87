ETAL design review
==================

1. Reviews held
---------------

The plan was reviewed before any circuit existed, by reading and hand calculation (DR-1 to
DR-13). A second reading of the plan and the specification raised two cases, each checked with
the shortest simulation that would show it (S-1 and S-2). The channel as first built was
reviewed from its netlists, benches and controller and from runs of the short benches at the
crossings of the corners (RV-1 to RV-10). Table 1 holds every fault found, with its severity,
the fix made, the test or run that covers it and its status. Figures come from the whole CI
run of 2026-12-25 19:10 (``.ci/run`` in a fresh clone of commit ed355e7), with the buffer extracted from its layout, unless they say otherwise.
Severity is high where a locked row failed or would fail, medium where a wrong code could go
out or a row's margin was not shown, and low where a figure was taken in the wrong place.

2. Findings
-----------

Table 1 lists the findings in the order in which they were raised.

.. list-table:: Table 1. Design review findings
   :header-rows: 1
   :widths: 5 24 7 24 20 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-1
     - Held input on the comparator's (+) and a rising-edge latch: every code reads 1023, and an
       input below the ramp's start reads full scale
     - high
     - cmp = 1 when vramp > vhold; the count latches at the first synchronised sample with
       cmp = 1; 1 at count 0 gives code 0, none by clock 1259 gives 1023
     - conv frames at 0 and 2.8 V (zero_reads_0, over_reads_1023, rises_strictly); logic bench
       under- and over-range frames
     - held: 0 V reads 0, 2.8 V reads 1023 and codes rise at typ, slow and fast; the logic bench's under- and over-range frames pass (0 of 497,719 checks failed)
   * - DR-2
     - A beta-multiplier ramp current spreads 2.5:1 over the corners, beyond a 4-bit trim; at
       -5 % slope 2.5 V reads 1023
     - high
     - Ramp current from a voltage across rppd; trim search on the ramp alone picks the lowest
       slope that reaches 2.6 V by count 1024
     - conv: code(0.1 V) >= 8, code(2.5 V) <= 1015 at every corner; drift rows fixed_trim_top
       and fixed_trim_slope
     - held: code(0.1 V) 20 to 22, code(2.5 V) 935 to 968, trims 4 to 11; at a kept trim 2.5 V reads 931 to 970 and the slope moves 0.69 % at most
   * - DR-3
     - At ss, 0 C, 3.0 V the two current-switch transitions collide and gm dips; a 100 mV sweep
       steps over the dip
     - high
     - Both-pairs window wider than both transitions plus 0.1 V; switch references on replica
       Vgs stacks; gm swept in 10 mV steps
     - gm bench in 10 mV steps at every corner and 10 mismatch samples; crossings run outside
       CI (doc/crossings.md); gm plot in the datasheet
     - held: gm_ratio 1.271 / 1.262 / 1.353 (typ / slow / fast), 10 samples 1.263 to 1.283; crossings 1.247 to 1.354 (doc/crossings.md, outside CI)
   * - DR-4
     - Rounding takes up to 1 LSB of the 1.5 LSB linearity row; the offset step between input
       regions had no budget
     - high
     - Linearity budget of 0.5 LSB for the analog chain, 0.15 LSB of it for the offset step;
       input devices 200 um2 NMOS and 100 um2 PMOS or more; fractional code printed
     - conv_linearity and conv_linearity_mismatch; offset bench (offset_linearity_mismatch)
     - held for conv_linearity: 0.27 to 0.50 LSB at the corners, 0.18 to 0.73 LSB over four samples; missed for the offset residual, 1.25 LSB at 3 sigma against 0.5 (signoff/pending, doc/failures/503)
   * - DR-5
     - Gate charge of the comparator on the floating hold and ramp nodes bends the transfer
     - medium
     - Pre-balanced comparator: its ramp input sits on the buffer output while the ramp is in
       reset; C_H 4 pF, C_R 20 pF
     - hold bench (25 levels): hold_error and hold_crossing_time
     - hold error held, 0.019 to 0.044 LSB; crossing time missed at fast, 0.114 clock against 0.05 (signoff/pending, doc/failures/203)
   * - DR-6
     - Comparator delay moves 0.75 to 1.3 LSB over common mode against a 20 ns budget
     - high
     - Delay 60 ns or less where gm is lowest, change 12 ns or less, on the channel's ramp
     - cmp_delay bench at 25 levels a corner (cmp_delay, cmp_delay_change); delay(v) feeds
       the model
     - held: 45.6 to 47.7 ns, change 5.3 to 5.8 ns
   * - DR-7
     - A model with scalar slope, offset and delay is a straight line: DNL and INL pass by
       construction
     - high
     - The model reads tables from transistor runs at its corner (ramp V(t), offset(v),
       delay(v), fixed delays, noise) and runs its own trim and 1.3 V transistor frame
     - model bench (dnl, inl, model_agreement); the model's known-answer test; circuit fault 2
     - held: DNL 0.112 to 0.121 LSB, INL 0.197 to 0.408 LSB, model against transistors at 1.3 V 0 / 0 / 1 LSB; circuit fault 2 caught (INL 4.3 to 4.8 LSB); the known-answer step gives INL near 0.5 LSB (etal/tests/test_model.py)
   * - DR-8
     - Noise: 1/f integrals without a lower limit, the comparator's ramp input counted twice
     - medium
     - C_R 20 pF; 1/f from 1 Hz with the count window; each source once; budget 244 uV RSS
     - noise bench, each line printed; etal/noise.py tests on known answers
     - held: 371.3 / 366.1 / 386.0 uV against 500; the stretch of 300 uV is missed, the ramp line leads (doc/failures/102, 601)
   * - DR-9
     - settle_us read as "within 1 % of final" passes a dead reference; the first frame
       converts with the bias unsettled
     - medium
     - settle_us only when final currents lie within 0.5x to 2x of typical; a supply dip; no
       eoc in the first frame after reset
     - startup bench at every corner (fast and slow ramps, a dip); logic bench first-frame check
     - held: 10.75 to 10.89 us; the logic bench sees no eoc in any first frame after reset
   * - DR-10
     - Level shifters at ss, 0 C with VDDD 1.08 V against VDDA 3.6 V: the locked corners never
       pair them
     - high
     - Shifters sized for VDDD 1.08 and 1.32 V against VDDA 3.0 and 3.6 V at every corner
     - lsu bench, rows level_shift_up and level_shift_down at four supply pairs a corner
     - held: both shifters work at all 12 supply pairs and corners
   * - DR-11
     - The test-mode code against the probed divider node tests nothing; one 2 kOhm switch
       moves the midpoint 6 LSB
     - medium
     - Compare with an external input at VDDA/2; matched switches in both arms
     - test_mode row; conv prints div_mid_err_lsb
     - held: tst_diff 0 LSB at every corner, divider midpoint within 0.08 LSB of VDDA/2
   * - DR-12
     - One serial conversion deck per corner takes 17 to 39 minutes; CI passes an hour
     - medium
     - Trim search on the ramp alone; one frame a run; time table of 160 core-minutes
     - the README's CI time table
     - held: 186.8 core-minutes and 29.0 minutes on 8 cores for the whole CI run (README, section 5)
   * - DR-13
     - The power bench at 1.3 V measures the input that draws the least
     - medium
     - A frame at each end of the range, the larger taken; the controller in kit transistors
     - power bench (supply_current)
     - held: 176.8 uA at typ (analog 162.7, logic 14.1) against 300
   * - S-1
     - Slope drift at a fixed trim: no bench saw a chip trimmed once at 27 C and 3.3 V and then
       used hot or at another supply; 3.5 % of slope makes 2.5 V read 1023
     - high
     - etal_bias's MN1 at its zero-temperature-coefficient density (doc/failures/005); the
       buffer's current switches limited at power-up (doc/failures/006)
     - drift bench: fixed_trim_top and fixed_trim_slope at every corner, VDDA 3.0 and 3.6 V
     - held: 2.5 V reads 931 to 970, the slope moves 0.13 to 0.69 %
   * - S-2
     - Headroom above 2.6 V: at the trim's top gain code 1023 lies near 2.72 V, with 0.27 V
       across the ramp source at the slow corner
     - medium
     - None needed: the circuits met the tighter budget when run
     - headroom bench: headroom_ramp, headroom_comparator at every corner, headroom_buffer at
       slow
     - held: ramp bow 0.027 to 0.054 LSB, comparator delay change 0.001 to 3.58 ns, buffer error change 0.0003 LSB at slow
   * - RV-1
     - ff with wcs passives at 85 C: trim 15 gives 28.6 mV/us against the 32.0 needed; 1.3 V
       read 556 and 2.4 V read 1023
     - high
     - Ratio trim, I_R = ib (71 + 2k)/(150 - 3k): steps of 4.8 to 4.9 %, 2.03:1, centred on the
       crossings (doc/failures/501)
     - ``make crossings`` (doc/crossings.md); rows trim_cross_spare and function_cross
     - held: one code to spare at slow and fast with the passives of the other end, 1.3 V within 19 and 20 LSB; at all eight crossings a code to spare (doc/crossings.md)
   * - RV-2
     - Under mismatch the offset change over the range comes from the load devices of
       comparator and buffer: 0.27 to 1.0 LSB over four samples
     - high
     - Buffer: top sources at L = 4 um, sinks degenerated by 13 kOhm. Comparator: three attempts
       at its mirror rang in balance or missed cmp_delay (doc/failures/503)
     - offset bench, row offset_linearity_mismatch (3 sigma of 30 samples);
       conv_linearity_mismatch
     - partly held: the buffer's part fell; offset_linearity_mismatch 1.25 LSB against 0.5 stays in signoff/pending after three attempts; conv_linearity_mismatch 0.18 to 0.73 LSB (limit 1.5)
   * - RV-3
     - Trim loaded at any clock: a trim written mid-count reads about 15 LSB off with eoc
     - medium
     - trim_o loads at the frame start, as tst does
     - tb/etal_ctrl_tb.sv; logic bench (trim changed mid-frame)
     - held: both benches pass; the planted fault ctrl_trim_any_clock (trim loaded at every clock) fails 1,723 checks of the logic bench
   * - RV-4
     - hold_crossing_time at fast, 0.125 clock at 0.1 V; the balance switch's NMOS charge was
       named as the cause
     - medium
     - One attempt at that cause: a third of the charge moved nothing (doc/failures/203)
     - hold bench at fast
     - missed: 0.114 clock at fast after four recorded attempts; open in signoff/pending
   * - RV-5
     - stab, gm and headroom loaded the buffer with 50 fF; the sampler is open in clocks 200 to
       215 and 1260 to 1279
     - medium
     - The real next stages in those benches; stab adds the case with the sampler open
     - stab (pm_track_deg, pm_open_deg, pm_deg), gm, headroom
     - held: 74.5 / 76.2 / 71.9 deg tracking and 82.1 / 83.5 / 79.3 deg with the sampler open (typ / slow / fast)
   * - RV-6
     - The hold bench took the held value after the sampler's PMOS had started to open
     - low
     - Reference taken from bout before either side of the gate opens
     - hold bench (hold_error)
     - held: hold_error 0.030 / 0.019 / 0.044 LSB (limit 0.05)
   * - RV-7
     - Every conversion was the first frame after power-up
     - medium
     - A second frame after a full-scale frame
     - conv, row second_frame
     - held: the second frame reads the first frame's code of 1.3 V at every corner (0 LSB)
   * - RV-8
     - VDDD and rst_n up before VDDA, or a VDDA dip: codes from an unsettled bias go out with
       eoc
     - medium
     - Power-up rules in the datasheet; no eoc in the first frame; the case in conv's two-frame
       run with VDDA 20 us late
     - conv two-frame run, second_frame
     - held: frame 1 raises no eoc and frame 2 does at every corner; rules in the datasheet,
       section 6
   * - RV-9
     - The noise bench took the ramp line at trim 7 and an 80 us window at every corner
     - low
     - The corner's own trim and count window
     - noise bench
     - held: trims 7 / 11 / 4, count windows from the search; noise 371.3 / 366.1 / 386.0 uV
   * - RV-10
     - rst_n released with no synchroniser: a release near a clock edge can split the 11-bit
       counter
     - medium
     - Two-flop reset synchroniser in etal_ctrl: reset asserts at once and releases two edges
       after rst_n
     - logic bench (releases at several phases near an edge); Icarus reset test; flow slack
       with recovery and removal at slow and fast
     - held: logic bench releases at six phases around an edge pass; reset test 0 unknown output bits over 29,814 samples; recovery and removal slack 76.24 and 0.200 ns

3. Second review runs
---------------------

*S-1, slope drift at a fixed trim.* ``benches/drift.py`` runs the trim search at the corner's
process and passives but at 27 C and 3.3 V, then the ramp and a 2.5 V frame at the corner's
temperature and at VDDA 3.0 and 3.6 V. With the first reference, at the fast corner (85 C,
3.6 V) the ramp took 9.3 % longer and 2.5 V read 1023. etal_bias alone at tt moved ib_ramp by
-9.5 % at 85 C, 3.0 V. MN1 now runs at its zero-temperature-coefficient density. The same rows
found the buffer latched at power-up at slow and 3.6 V (doc/failures/006).

*S-2, headroom above 2.6 V.* ``benches/headroom.sp`` at the slow corner with bench bias gave a
ramp bow of 0.029 LSB at 2.73 V at trim 15, a buffer error change of 0.0017 LSB from 2.5 to
2.73 V and a comparator delay change of 0.011 ns. At the fast corner (VDDA 3.6 V) the buffer's
PMOS pair hands over between 2.5 and 2.73 V, an offset step that the linearity budget counts
(DR-4), which is why headroom_buffer runs at the slow corner only.
