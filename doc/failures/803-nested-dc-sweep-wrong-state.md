# 803: a nested DC sweep left the buffer 280 mV off its input

Seen: the model bench's first block deck swept the comparator's ramp input about each level
with the level as the outer sweep, buffer and sampler in the loop; at typ (signoff sim,
2026-12-25) vhold sat 280 mV under the input at 1.65 V and no trip was found within 2 mV, while
the levels beside it sat within 0.25 mV.
Cause: the continuation from one level to the next found a second DC solution of the buffer;
a sweep has no nodeset at each step.
Fix: the trip is taken on etal_cmp alone with its held input on a source at the level (a small
sweep, 4 s), and the buffer's and sampler's share from the transient (vhold before the release).
Guard: the bench fails when a level has no trip within 2 mV; model_agreement.
