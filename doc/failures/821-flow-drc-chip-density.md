# 821: the routed controller fails the chip density rules of the flow's DRC

Seen: the stock flow's `make drc` (sg13g2_minimal.lydrc, by hand, 2026-12-25) gave 15 items on
the routed etal_ctrl, all global density or 800 um window coverage rules; with USE_FILL = 1, 13.
Cause: those rules bound the filled chip over its whole area; a 138 um block at 39 % utilisation
can't meet them alone.
Fix: flow/run_flow.py counts every other rule of the deck in flow.violations and prints the
density items apart (drc_density_items); the block is routed without fill, which the chip adds.
Guard: the flow_routed row (router DRC, antenna, KLayout rules, slew and load limits).
