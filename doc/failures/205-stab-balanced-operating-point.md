# 205: stab's balanced case found no operating point at typ, 1.5 V

Seen: whole CI run of 2026-12-26 03:03 (commit 462d6d4, comparator and buffer extracted): the
stab bench at typ, sampler closed, comparator balanced and zeroing, level 1.5 V: gmin and source
stepping failed and the transient fallback stopped ("timestep too small", trouble on etal_bias's
loop node xbias.nb); phase_margin gave no value and the run ended SIGNOFF FAIL.
Cause: numerical. etal_bias has a second, dead state (failure 504), and from the previous
level's solution the solver did not reach the running one.
Fix: `.nodeset` of etal_bias's loop nodes near their running values (na 1.2 V, nb 2.1 V, nc
VDDA - 1.0 V) in benches/stab.sp, as in the headroom deck.
Guard: phase_margin at every corner; an operating point that fails stops the bench.
