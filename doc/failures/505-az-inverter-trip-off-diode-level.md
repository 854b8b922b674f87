# 505: the auto-zeroed comparator tripped 0.1 to 0.3 mV early, then slowly

Seen: first auto-zero build of etal_cmp alone at typ, slow ramp through the trip after zeroing
(the deck that became benches/cmp_edge.sp): trip -0.30 mV at 0.2 V and -0.13 mV at 1.3 V.
Cause: while zeroing, y sits at XMN9's diode level (0.75 V), but the output inverter, with its
pull-down limited by XMN10, tripped near 1.1 V; stage 3 had to move 0.35 V, about 2.7 mV at x3,
divided by a gain that halves where only the PMOS pair conducts. XMN11 at 10u/1u put the trip on
the diode level but its Miller capacitance on y made the delay 58 to 70 ns at typ (limit 60).
Fix: XMN10 removed; XMN11 2u/0.45u at the 10 uA of XMP11 trips within 20 mV of the diode level
at every corner (trip 9 to 14 uV in cmp_edge, delay 40 to 48 ns in cmp_delay).
Guard: cmp_az_trip, cmp_delay.
