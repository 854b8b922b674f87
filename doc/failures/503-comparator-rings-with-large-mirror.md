# 503: the comparator rang in balance once its mirror was enlarged for matching

Seen: design review RV-2 names etal_cmp's mirror XMN3/XMN4 (4u/2u, 8 um2) as a source of the
offset change over the input range; offset_linearity_mismatch reads 0.87 LSB with it (3 sigma
of 30 samples at typ, schematic; limit 0.5). In a whole sign-off run started 2026-12-25 12:18 (stopped),
with the mirror at 16u/8u, conv's ramp runs took five to seven minutes instead of one: balanced in
the trim deck at fast, 1.3 V, cmp_h toggled rail to rail and bout moved 1.5 mV, and etal_cmp
alone with both inputs on one ideal source rang too.
Cause: the mirror's gate capacitance sits on o1 alone, so the two sides of the first stage no
longer settle alike, and the balanced comparator, at its trip point, finds a limit cycle.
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
Result: etal_cmp keeps its 4u/2u mirror, which sits still in balance at every corner; no
enlarged mirror was both still and within cmp_delay. offset_linearity_mismatch stays unmet
(signoff/pending): 1.25 LSB in the whole CI run of 2026-12-25 14:51, buffer extracted. A comparator whose first stage is reset across o1/o2 while balanced would
take the gain away from the limit cycle; it changes etal_cmp's ports and was not tried.
Guard: conv and hold at every level and corner (a ringing comparator shows in their run time and
codes), cmp_delay, offset_linearity_mismatch.
