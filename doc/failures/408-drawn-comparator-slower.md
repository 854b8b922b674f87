# 408: the drawn comparator came out nearly three times slower than its schematic

Seen: first extraction of layout/etal_cmp.tcl, the comparator alone on benches/cmp_delay_cmp.sp
at typ: 130.1 ns worst delay against 44.9 ns on the schematic without wire loads.
Cause: spines in alphabetical order at 0.6 um put o1 beside o2 and d2 beside x for some
200 um (53 fF o1 to o2, 33 fF d2 to o2), and y ran from the gain row to the top row (18 fF);
stage 3 loses about 1 ns per fF on y and 0.7 ns per fF on x3.
Fix: rows in the signal's order, a Metal4 jumper in place of a spine for a net within three
channels, an empty lane and 1.2 um of space beside o1, o2, d2, x and y, every device on y side
by side with S2 over XMN9. Extracted: 55.6 / 53.5 / 59.4 ns at typ / slow / fast.
Guard: the cmp_delay rows of signoff/etal_cmp.toml and, extracted, of signoff/etal.toml.
