# 406: the extracted buffer's single-finger units slowed every channel bench

Seen: whole sign-off run started 2026-12-25 13:20 (stopped once this was seen), with etal_buf
simulated from Magic's extraction (139 MOSFETs, one a layout unit, against 45 in the
schematic): stab took 14 s a level against about 1 s and gave NaN in its AC operating point at
2.5 V at typ ("no unity-gain crossing");
the noise deck alone took 406 s of CPU against 208 s with the schematic buffer, and the noise
bench passed its 10-minute limit.
Cause: each unit is a PSP instance of its own, and the buffer's operating points (gmin and
source stepping) failed more often on them.
Fix: `make extract` writes build/extracted/etal_buf_merged.spice, Magic's netlist through
layout/merge_units.py: units of one model, length and finger width on the same gate, bulk and
source/drain nets become one device with w, ng, areas and perimeters summed; every wiring
capacitor stays. signoff/etal.toml gives it as the buffer's `extracted` view, which signoff
matches against the schematic. stab at typ: 74.5 deg in 2 minutes of CPU for 32 levels.
The buffer's own sign-off (signoff/etal_buf.toml) keeps Magic's netlist as it is.
Guard: the lvs and pex checks of both configurations, and the CI time table of the README.
