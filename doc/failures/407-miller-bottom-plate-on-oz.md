# 407: the buffer's Miller capacitor had its bottom plate on the high-impedance node oz

Seen: design review RV-16 on layout/etal_buf.tcl; Magic's extraction (`make extract`) gave oz
45.6 fF to vssa and out 74.9 fF, the bottom plate's share sitting on oz.
Cause: the script followed the schematic's terminal order (XCC out oz: top plate first on out),
so Metal5, the plate over the substrate, went to oz.
Fix: XCC oz out in ip/etal_buf.spice and the Metal5 strap to the out spine, TopMetal1 to oz;
extracted, oz now has 24.5 fF to vssa and out 96.2 fF. Guard: lvs of signoff/etal_buf.toml
compares the plates' order.
