# 408: the drawn comparator came out nearly three times slower than its schematic

Seen: first extraction of layout/etal_cmp.tcl, `signoff sim` of the block's delay deck (then
biased from an ideal 5 uA) at typ: 130.1 ns worst delay against 44.9 ns on the schematic.
Cause: spines in alphabetical order at 0.6 um put o1 beside o2 and d2 beside x for 200 um
(53 fF o1 to o2, 33 fF d2 to o2), and y ran over six channels (18 fF); stage 3 loses about
1 ns a fF on y and 0.7 ns a fF on x3.
Fix: rows in the signal's order, Metal4 jumpers in place of spines for nets within three
channels, a free lane and 1.2 um beside o1, o2, d2, x and y, every device on y side by side
with their drains facing. `signoff run signoff/etal_cmp.toml`: 54.4 / 52.4 / 58.0 ns at typ /
slow / fast (limit 60); with the gain stage's tail at 14 uA (failure 508) 49.7 to 54.9 ns.
Guard: the cmp_delay rows of signoff/etal_cmp.toml and signoff/etal.toml, extracted.
