ETAL design review
==================

1. Reviews held
---------------

The plan was reviewed before any circuit existed, by reading and hand calculation (DR-1 to
DR-13). A second reading of the plan and the specification raised two cases, each checked with
the shortest simulation that would show it (S-1 and S-2). The channel as first built was
reviewed from its netlists, benches and controller and from runs of the short benches at the
crossings of the corners (RV-1 to RV-10). The channel with the buffer drawn was reviewed again
from its netlists, layout script and benches, with short runs of the comparator and the buffer
at fast (RV-11 to RV-18), and the plan of the comparator's auto-zero by reading and hand
calculation (A-1). Before the auto-zero was built, one fresh reviewer read its plan against the
netlists and ran a prototype of it in short schematic runs (section 4, AZ-1 to AZ-8).
Table 1 holds every fault found, with its severity, the fix made, the test or run that covers
it and its status. The statuses of DR-1 to RV-10 give figures from the whole CI run of
2026-12-25 19:10 (``.ci/run`` in a fresh clone of commit ed355e7, the buffer extracted from its
layout); those of RV-2, RV-4, RV-11 to RV-18, A-1 and AZ-1 to AZ-8 come from the whole CI run of
2026-12-26 03:42 (commit 8917229, the buffer and the comparator extracted), unless they say otherwise.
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
     - held after the auto-zero (RV-11): offset_linearity_mismatch 0.382 LSB against 0.5 (1.25 before); conv_linearity_mismatch 0.50 to 1.00 LSB (limit 1.5)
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
     - held after the cause was localised (RV-13): the switch's charge was not the cause; hold_crossing_time 0.0219 / 0.0361 / 0.0251 clock at typ / slow / fast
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
   * - RV-11
     - The cause in doc/failures/503 was wrong: with the 16u/8u mirror the first stage is
       unstable on its own (50 or more edges from 0.27 mV below the trip at fast), spread by
       undecoupled ib and vbn (68 and 34 mV pp); the offset change over the range stays at
       1.25 LSB with the 4u/2u mirror
     - high
     - etal_cmp auto-zeroed while rrst is high (section 3): output-offset storage after the
       first and the gain stage, S1 then S2 143 to 197 ns later, the balance switch 90 to 119
       ns after S2; the output inverter's pull-up on its own bias line; the mirror stays 4u/2u;
       doc/failures/503 corrected
     - cmp_edge bench (rows cmp_single_edge, cmp_az_trip, cmp_az_order) at every corner;
       offset bench, offset_linearity_mismatch over 30 samples; planted fault
       ramp_balance_before_s2
     - held (run of 2026-12-26 03:42): one output edge at 0.1, 1.3 and 2.5 V at typ / slow / fast; trip after zeroing 0.0079 / 0.0078 / 0.0072 mV; S2 to balance 91.7 / 112.2 / 84.9 ns; offset_linearity_mismatch 0.382 LSB (3 sigma of 30 samples, limit 0.5; 1.25 before)
   * - RV-12
     - benches/hold.py ran trim 7 at every corner, not the corner's searched code
     - medium
     - The hold bench runs the corner's own trim search (conv.trim_required)
     - hold bench at typ, slow and fast
     - held (run of 2026-12-26 03:42): trims 7 / 11 / 4 searched in the bench itself
   * - RV-13
     - The crossing time's residual halves every 0.1 V at the bottom of the range at fast
     - medium
     - Localised (doc/failures/203): an impact-ionisation current of etal_ramp's output cascode
       XMOC into C_R, which grows as C_R's side falls (its source-drain voltage 3.42 V at
       fast); the hold bench prints, per level, the drop across the ramp switch, the charge
       into the comparator's ramp input and the bias lines' moves
     - hold bench, row hold_crossing_time, at every corner
     - held (run of 2026-12-26 03:42): with the cascodes in their own n-wells (attempt 8 of doc/failures/203) hold_crossing_time 0.0219 / 0.0361 / 0.0251 clock at typ / slow / fast (0.1135 at fast before)
   * - RV-14
     - stab loaded the buffer with a decided comparator only; from clock 1260 to 215 it drives
       a balanced one through the balance switch
     - medium
     - A second stab case with the comparator balanced and zeroing (its held input on the
       level); phase_margin is the worse of the cases
     - stab bench at every corner
     - held (run of 2026-12-26 03:42): phase margin with the comparator balanced 73.7 / 75.5 / 71.1 deg tracking, the worst case; decided 74.3 / 76.1 / 71.7 deg
   * - RV-15
     - The model's offset and delay tables step 0.1 V, so DNL cannot see offset structure
       narrower than about 0.2 V
     - low
     - A known-answer test: a 1.2 LSB offset step 10 mV wide, in table rows 5 mV apart, must
       move the model's DNL (about +1.2 and -0.4 LSB), the same table without it gives a flat
       histogram; the datasheet says what the model's DNL can see
     - etal/tests/test_model.py (test_narrow_offset_step_moves_dnl)
     - held: the test passes; the auto-zero leaves the comparator's trip flat within 3 uV over
       the range, so the tables' offset structure is the buffer's
   * - RV-16
     - etal_bias's R1 comment gave 284 um of rppd (l is per segment); the buffer's sink row had
       no end dummies, its Miller capacitor's bottom plate sat on oz, and the inn spine ran
       beside ib
     - low
     - Comment corrected (8 x 142 = 1136 um); end dummies on the XMN3/XMN4 row; the bottom plate
       on out (XCC oz out, doc/failures/407); ib's spine with a vdda shield beside it
     - signoff/etal_buf.toml (DRC, LVS, gm_ratio extracted)
     - held (run of 2026-12-26 03:42): signoff/etal_buf.toml SIGNOFF PASS, DRC 0, LVS matched with the plates' order, gm_ratio extracted 1.273 / 1.263 / 1.353
   * - RV-17
     - The model drew the 1.3 V level's noise at every level, while the ramp line grows with the
       count window
     - low
     - The model's table gives noise a level (table version 2), from the noise bench's lines at
       the corner, each level with its own count window, linear between the noise deck's levels
     - model bench; etal/tests/test_model.py (test_noise_follows_level: 1 and 3 LSB rows give
       codes spread 1 and 3 LSB); etal/tests/test_noise.py (noise_by_level)
     - held (run of 2026-12-26 03:42): the model's noise at 1.3 V 268 / 256 / 293 uV, largest over the levels 395 / 394 / 409 uV (typ / slow / fast)
   * - RV-18
     - The model bench's DNL and INL were largely the counting noise of about 100 hits a code
     - low
     - The bench prints each figure's counting sigma (etal.histogram.counting_sigma, known
       answer against a noisy ideal quantiser) and the model's transfer without its noise draw
       beside it; the datasheet says so
     - model bench; etal/tests/test_histogram.py
     - held (run of 2026-12-26 03:42): dnl 0.130 / 0.159 / 0.134 LSB with a counting sigma of 0.042 / 0.042 / 0.043 a code, without the noise draw 0.007 / 0.007 / 0.010; inl 0.187 / 0.166 / 0.264, without the noise draw 0.125 / 0.117 / 0.196
   * - A-1
     - Storing only the first stage's offset leaves the gain stage's (6 to 9 mV sigma) over a
       first-stage gain that changes 2:1: 0.10 to 0.15 LSB sigma
     - high
     - The gain stage is auto-zeroed too (S2 stores x against stage 3's diode level), opened
       after S1 has been stored and before the balance switch
     - offset_linearity_mismatch; cmp_az_trip
     - held (run of 2026-12-26 03:42): offset_linearity_mismatch 0.382 LSB; trip after zeroing under 8 uV at every corner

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

4. Review of the auto-zero
--------------------------

The plan (output-offset storage after the first stage and the gain stage, S1 then S2, both
before the balance switch, controlled from rrst_h) was read before it was built, against
ip/etal_cmp.spice, etal_ramp.spice, etal_adc.spice, the benches and the controller. The
reviewer built the plan as written in a prototype and ran it at typ, slow and fast (schematic,
comparator alone, 8 mismatch samples at typ). With the prototype the comparator's residual at
1.3 and 1.9 V after the endpoint line fell from 1.229 to 0.046 LSB (3 sigma of 8 samples), and
no ringing was seen with its ramp input behind 20 kOhm. Table 2 holds the findings, with what
the built design did about each.

.. list-table:: Table 2. Auto-zero review findings
   :header-rows: 1
   :widths: 5 30 30 20 15

   * - id
     - failing case in the plan
     - fix made
     - covered by
     - status
   * - AZ-1
     - Storage of 0.15 / 0.1 pF: cmp_delay 72.9 ns at fast, 0.1 V (limit 60), change 23.8 ns;
       XMN9's gate divides a small C_S2
     - C_S1 and C_S2 of 0.3 pF each (0.5 pF for C_S2 slowed the delay, doc/failures/508); the
       gain stage's tail 14 uA; bottom-plate and wire loads estimated until drawn, then the
       extracted view
     - cmp_delay, cmp_delay_change (channel, extracted); signoff/etal_cmp.toml's delay row
     - held (run of 2026-12-26 03:42): cmp_delay 51.5 / 49.7 / 55.0 ns, change 7.0 / 6.2 / 7.4 ns (typ / slow / fast, extracted)
   * - AZ-2
     - One starved inverter gives 10 to 12 ns, not 25; S1's step (1.2 to 5.7 mV at a1 - a2) is
       lost if S2 opens before the stage-2 loop settles; 0.04 to 0.08 LSB of level dependence
     - S1 to a replica node vr2 with half-size dummies (doc/failures/507); S2 after two long
       starved inverters, 143 to 197 ns after S1
     - cmp_az_trip (trip after zeroing, worst over 0.1, 1.3, 2.5 V) at every corner
     - held (run of 2026-12-26 03:42): trip after zeroing 0.0079 / 0.0078 / 0.0072 mV, flat within a few uV over level
   * - AZ-3
     - S2's delay in etal_cmp and the balance switch's in etal_ramp are separate chains: no
       guaranteed order
     - Both chains from the same long starved cell; the balance switch after three of them,
       S2 after two; the gap measured
     - cmp_az_order (gap from S2 to the balance switch, at least 40 ns) at every corner;
       planted fault ramp_balance_before_s2
     - held (run of 2026-12-26 03:42): gap 91.7 / 112.2 / 84.9 ns; the planted fault fails cmp_az_trip and cmp_az_order
   * - AZ-4
     - The converted instant is S2's opening, not S1's; the hold bench and the model must follow
     - The model's block deck takes bout at S2's opening; the hold bench's reference moves to
       the same instant; the datasheet's frame timing names it
     - model_agreement; hold bench
     - held (run of 2026-12-26 03:42): model_agreement 0 / 0 / 0 LSB; hold_error against bout at S2's opening 0.0089 / 0.0083 / 0.0139 LSB
   * - AZ-5
     - Storage nodes hold only capacitors: DC and .noise measurements of the comparator
       cannot run; offset, cmp_delay's DC column, the model's trip table and noise fixture B
       stop
     - offset, cmp_delay and the model's trip deck zero first and then find the trip on a slow
       ramp in a transient; the noise deck measures the comparator with its storage loops
       closed
     - offset_linearity_mismatch; cmp_delay; model; noise
     - held (run of 2026-12-26 03:42): the rebuilt benches run at every corner and over 30 samples
   * - AZ-6
     - The noise estimate of a sampled comparator was not defined
     - etal/noise.py: the comparator sampled twice (weight 2 (1 - cos 2 pi f t_x) at the level's
       own crossing time), the buffer's line at bout through the comparator's band, kT/C of
       C_S1 referred by the first stage's gain, C_H's lines out
     - noise bench; etal/tests/test_noise.py (white noise counted twice, flicker below 1/t_x
       cancelled, missing and garbled tables)
     - held (run of 2026-12-26 03:42): noise 372.8 / 370.6 / 387.6 uV (limit 500); comparator line 52.5 / 62.3 / 62.8 uV at the worst level
   * - AZ-7
     - The plan's claims that stage 3 starts each crossing from its trip point and that the
       residual falls under 0.01 LSB did not hold as planned
     - Superseded by the built design's runs (AZ-2)
     - cmp_az_trip; offset_linearity_mismatch
     - held: see AZ-2
   * - AZ-8
     - No layout needs were set; a1, a2 and x3 float for up to 82 us beside nets that swing
       rail to rail
     - layout/etal_cmp.tcl: S1A and S1B and their storage capacitors mirrored about the axis,
       bottom plates on o1, o2 and x, a1, a2 and x3 each in one channel with vssa shields
     - signoff/etal_cmp.toml (DRC, LVS, delay extracted); the channel's rows extracted
     - held (run of 2026-12-26 03:42): signoff/etal_cmp.toml SIGNOFF PASS; cmp_delay extracted 51.5 / 49.7 / 55.0 ns

Answers to the plan's questions, as built: vr2 is a 2 uA replica diode at XMN3's density rather
than o1 (with o1 the two sides took S1's charge unequally, doc/failures/507); leakage over 80 us
at fast and 85 C moves the trip by 0.10 to 0.13 mV, mostly a gain term; no storage node's
junction is forward-biased at any level (the reviewer's runs). While zeroing, cmp_h sits at 2.2
to 2.6 V and cmp at VDDD (logic 1), which the controller ignores until clock 236.
