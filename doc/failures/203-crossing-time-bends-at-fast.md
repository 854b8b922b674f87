# 203: the crossing time bends at the bottom of the range at fast

Seen: hold bench at fast (ff, 3.6 V, 85 C, trim 7, 38.7 mV/us): tcross_nl_lsb = 0.113 clock
against the DR-5 budget of 0.05; the residual is +0.113 at 0.1 V, +0.058 at 0.2 V, +0.029 at
0.3 V, about 0 by 0.5 V, then -0.081 at 1.1 V and +0.050 at 2.2 V. Typical reads 0.045 and slow
0.023 on the same netlists; the hold error stays under 0.034 LSB at all three. The ramp itself
is straight at 0.1 V (C_R rises 37.68 then 37.64 mV/us over its first 2.6 us; the bias lines
ib_ramp and nb move under 0.1 mV), so the bend is charge, not current.
Cause: not isolated. Candidates: the balance switch's channel charge at release depends on the
held voltage, and its PMOS (6 um wide since failure 004) is off below about |Vtp|, where the
residual rises; near 1.0 to 1.1 V, where the comparator's input pairs hand over, its state at
the crossing may differ from its balanced state, so that not all of its gate charge returns.
Fix: open. Guard: the hold bench's tcross_nl_lsb row at every corner.

Attempts (recorded): (1) the first run above, 0.113 clock. (2) With etal_bias at nine times the
area and its start-up reworked (failures 005, 006 and 102), 0.125 clock, still worst at 0.1 V.
(3) Half-size dummy switches on the comparator side of the balance TG, driven the other way,
to take up its channel charge: 0.173 clock, worse, so they were taken out again. The row stays
on the pending list with its best figure, 0.113 to 0.125 clock at fast.
(4) The balance switch's NMOS narrowed from 3 um to 1 um, the PMOS carrying the path above
|Vtp|, which cuts its channel charge at 0.1 V (about 18 fC at 3.6 V) to a third: hold bench at
fast on 2026-12-25 with the ratio trim of failure 501 at code 7 (38.5 mV/us), 0.1171 clock
against 0.1178 with 3 um, still worst at 0.1 V. The switch's channel charge is not the cause;
the NMOS stays at 3 um (failure 004).
