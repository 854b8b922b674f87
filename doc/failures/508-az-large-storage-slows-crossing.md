# 508: 0.5 pF of stage-2 storage took the delay to 58 ns

Seen: etal_cmp alone at fast with C_S1 0.3 pF and C_S2 0.5 pF (and estimated bottom plates):
cmp_delay's deck gave 57.9 ns at 0.1 V (limit 60), against 52.4 ns with C_S2 at 0.15 pF.
Cause: the gain stage drives C_S2 in series with x3's capacitance (XMN9's gate and its Miller
part); a larger C_S2 raises that series load on x, which slews on the stage's 6 uA tail.
Fix: C_S2 at 0.3 pF and the stage-2 tail at 14 uA (XMP7 28u; 10 uA still gave 51 ns at fast
and 59.2 ns at the ff, 85 C, wcs, 3.6 V crossing): cmp_delay 45.95 / 44.93 / 48.24 ns at typ /
slow / fast, change 5.0 to 6.3 ns; 55.9 ns at that crossing (deck of cmp_delay by hand, 55.0
before the auto-zero).
Guard: cmp_delay, cmp_delay_change.
