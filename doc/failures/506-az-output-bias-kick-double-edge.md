# 506: the auto-zeroed comparator gave three edges at 0.2 V

Seen: etal_cmp alone at typ with XMP10 and XMP11 both on a new 2 uA bias line of their own
(ibo), slow ramp through the trip after zeroing: at 0.2 V the output rose, fell and rose again
(cmp_edge's count, 3 edges in the window).
Cause: as out reached VDDA, s1 went to the rail and XMP11's gate capacitance kicked ibo by 22 mV,
which then undershot by 16 mV; XMP10 shared ibo, and 0.1 uA more in it moves y by about 0.3 V
near the trip, so y crossed back.
Fix: XMP11 (the kicker) alone on ibo; XMP10, stage 3's load, stays on ib, whose larger
capacitance and diode keep its kick to 0.7 to 1.4 mV pp. One edge at 0.1, 1.3 and 2.5 V at typ,
slow and fast.
Guard: cmp_single_edge.
