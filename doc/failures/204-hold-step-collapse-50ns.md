# 204: a hold run stopped on a collapsed time step at typ, 0.8 V

Seen: hold bench at typ (`signoff sim signoff/etal.toml hold --corner typ`, 2026-12-26, etal_ramp
with its cascodes in their own n-wells, comparator extracted): the 0.8 V deck aborted with
"Timestep too small ... trouble with node xadc.xbias.nb" 0.28 us after the release.
Cause: numerical, at the bench's 50 ns step ceiling; the same deck runs with a 40 ns ceiling,
and a smaller gmin did not help.
Fix: the hold deck's ceiling after the start-up is 40 ns.
Guard: the hold rows at every corner; a deck that stops fails its bench.
