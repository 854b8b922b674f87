# 503: the comparator rang in balance once its mirror was enlarged for matching

Seen: design review RV-2 names etal_cmp's mirror XMN3/XMN4 (4u/2u, 8 um2) as a source of the
offset change over the input range; offset_linearity_mismatch reads 0.87 LSB with it (3 sigma
of 30 samples at typ, schematic; limit 0.5). In a whole sign-off run started 2026-12-25 12:18 (stopped),
with the mirror at 16u/8u, conv's ramp runs took five to seven minutes instead of one: balanced in
the trim deck at fast, 1.3 V, cmp_h toggled rail to rail and bout moved 1.5 mV, and etal_cmp
alone with both inputs on one ideal source rang too.
Cause (design review RV-11, which the note first gave as a limit cycle through the output):
with the larger mirror the first stage is unstable on its own, through the loop o1, XMN3, g1,
XMN5 and back to o1 (or XMN4, o2, R_L, o1). At fast, 1.3 V, a differential ramp of 0.6 mV over
6 us gave 50 or more output edges from 0.27 mV below the trip, while the later stages were still
railed. The undecoupled bias lines spread it: XMP10, XMP11 and XMN10 kicked vbn (68 mV pp) and
ib (34 mV pp) from y, s1 and s2. A larger mirror was therefore not the way to the offset row.
Tried, each in the 9 us balance deck at 0.1 to 2.7 V, typ, slow and fast, with cmp_delay and the
offset bench (`signoff sim ... offset --samples 30`, schematic unless it says otherwise):
(1) 16u/8u: offset 0.43 LSB; rang alone and in the channel. With cap_cmim from o2 to vssa it
sat still from 0.3 pF, and then took 90 to 108 ns (limit 60) at 0.5 pF. (2) 8u/4u: offset 0.48
LSB; rippled in the channel at 0.1 to 0.5 V (bout 0.3 mV) and rang at slow. With 50 fF on o2 it
sat still at the three corners and took 50.5 ns, but offset read 0.66 LSB with the buffer
extracted (whole run of 2026-12-25 13:58), and in the trim bench's frame at ss with bcs
passives, 0 C, 3.0 V it rang again while tracking (bout 0.45 mV, 4 us of frame in 4 minutes).
10u/5u with 100 fF: 0.59 LSB, 56.6 ns. (3) 4u/2u with 20 kOhm of rppd in each source: 1.10 LSB
(the drop lifts g1/g2 into the PMOS pair's headroom at 0.2 V); with 30 kOhm no trip was found.
Fix: etal_cmp keeps its 4u/2u mirror and is auto-zeroed while rrst is high (both inputs then
sit at the held level): output-offset storage after the first and the gain stage, S1 then S2
some 150 ns later, all before the balance switch; the output inverter's pull-up moved to its own
bias line and XMN10 removed. offset_linearity_mismatch is then 0.434 LSB (3 sigma of 30 samples
at typ, buffer extracted, `signoff sim signoff/etal.toml offset --corner typ`), the buffer's
part of it all but 0.001 LSB; the slow ramp gives one output edge at 0.1, 1.3 and 2.5 V at
typ, slow and fast (cmp_edge).
Guard: cmp_single_edge, cmp_az_trip and cmp_az_order (cmp_edge bench), cmp_delay,
offset_linearity_mismatch.
