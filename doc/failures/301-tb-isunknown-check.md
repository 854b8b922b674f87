# 301: controller self-check reported X on known outputs

Seen: the first run of tb/etal_ctrl_tb.sv (Icarus 13.0) failed 9553 of 47783 checks with "an
output is X or Z" while the same message printed every output as 0 or 1; every code and eoc
check passed. Cause: not isolated; the same `!$isunknown({...})` expression gives the right
answer in a small stand-alone Icarus test, so it lies in the bench's context. Fix: the check is
now `(^{outputs}) !== 1'bx`. Guard: a copy of the controller with rrst reset to X (not
committed) fails that check (13 failed checks), so the X check still works.
