# 404: the extracted buffer stopped the stab bench's operating point at typical

Seen: `signoff sim` of benches/stab.sp at typ on a copy of signoff/etal.toml that gives
etal_buf its layout (build/layout/etal_buf.gds, parasitics "c"): "Transient op failed, timestep
too small", then no unity-gain crossing at 2.4 V. The same deck on the schematic gave 75.7 deg,
and at fast the extracted one 72.6 deg.
Cause: Magic's extraction leaves each rppd body as a node joined to the rest by capacitors
only (18 segments, about 3.5 fF each to vssa), and the operating point has nothing to fix them.
Fix: `rshunt=1e12` among the [spice] options (signoff/etal_buf.toml has it; signoff/etal.toml
needs it with the buffer's layout key): that run's deck, rerun by hand in ngspice with it, gave
75.1 deg, as it did with each body tied to vssa through 1 GOhm instead.
Guard: the phase_margin row, with the buffer's layout simulated in signoff/etal.toml.
