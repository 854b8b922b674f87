# 810: the model dropped a comparator rise that fell on half a picosecond

Seen: the first logic bench run (benches/logic.py, nominal tables, Icarus 13.0, 2026-12-25)
failed 5 of 497719 checks: the levels whose cmp rise falls half a clock or 62.5 ps from an edge
read 1023 where the tables give 0, 1, 1022 and 466.
Cause: Icarus rounds the model's wait to the 1 ps grid, and the model's wake-up test (within
0.5 ps of the scheduled time) rejected the event, so cmp never rose.
Fix: the wake-up test in model/etal_model.sv accepts a time within 1 ps; the run then gave 0
failures over 45 conversions.
Guard: the logic_bench row, whose levels at the count window's ends and beside one edge fall on
such times.
