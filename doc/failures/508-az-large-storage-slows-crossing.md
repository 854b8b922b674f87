# 508: 0.5 pF of stage-2 storage took the delay to 58 ns

Seen: etal_cmp alone at fast with C_S1 0.3 pF and C_S2 0.5 pF (and estimated bottom plates):
cmp_delay's deck gave 57.9 ns at 0.1 V (limit 60), against 52.4 ns with C_S2 at 0.15 pF.
Cause: the gain stage drives C_S2 in series with x3's capacitance (XMN9's gate and its Miller
part); a larger C_S2 raises that series load on x, which slews on the stage's 6 uA tail.
Fix: C_S2 at 0.3 pF and the stage-2 tail at 10 uA (XMP7 20u): 51.0 ns worst at fast, 48.4 ns
at typ, change 5.6 to 6.8 ns (cmp_delay at typ, slow and fast).
Guard: cmp_delay, cmp_delay_change.
