# 507: the switches' charge left 40 to 100 uV of trip that changed with level

Seen: etal_cmp alone, slow ramp through the trip after zeroing, 0.2 against 1.3 V: with S1 to
o1 itself (as first planned) a1 - a2 stepped 1.8 to 5 mV when S1 opened; with S2 one starved
inverter (12 ns) after S1, trip -44 / -18 uV at typ and -47 / -22 uV at fast; with C_S2 at
0.15 pF and its dummy turned on by the inverter ahead of S2's gate, 103 / 56 uV at fast.
Cause: a1's capacitor returned to o1, S1's own other end, while a2's returned to o2, so the two
sides took S1's charge unequally; x, loaded by C_S2, settles in some 50 ns, so S2 opening 12 ns
after S1 stored part of that step; a dummy that turns on before its switch turns off takes
nothing back.
Fix: S1 to a replica node vr2 with half-size dummies on az_hb, S2 some 150 ns after S1 (two long
starved inverters), S2's dummy driven after S2's gate, 0.3 pF for C_S1 and C_S2: trip 9 to 14
uV and within 3 uV over level at typ, slow and fast (cmp_edge).
Guard: cmp_az_trip, offset_linearity_mismatch.
