# 801: a ramp table taken from one run bent the model's INL

Seen: vramp from one transistor ramp run (typ, trim 7, balanced at 1.3 V) against runs balanced
at each level (0.2, 0.7, 1.3, 1.9, 2.4 V, same deck, by hand, 2026-12-25) put the crossing
times of 0.7, 1.3 and 1.9 V at +0.24, +0.40 and +0.30 LSB after the endpoint fit, where the
runs themselves gave -0.00, -0.05 and -0.00; a run balanced at 2.8 V gave +0.11 at 0.7 V.
Cause: at the release the comparator's ramp input gives C_R about 0.5 pC, and takes it back
only where the ramp crosses that run's own level; elsewhere the table is off by the comparator's
input charge, a bend of 0.3 to 0.5 LSB.
Fix: benches/model.py takes the effective ramp, v(C_R) plus the charge through a 0 V source in
the comparator's ramp input over the ramp node's capacitance; the same runs then gave -0.03,
-0.10 and -0.03 LSB from a run balanced at 1.3 V or at 2.8 V alike.
Guard: model_agreement and the model's lin_err_frac_lsb beside conv's lin_err_frac_lsb.
