# 405: the drawn buffer fell behind its schematic when the sinks were degenerated

Seen: `signoff run signoff/etal_buf.toml --only lvs` (2026-12-25) on the script drawn for the
earlier schematic: "rppd: 3 in the layout, 6 in the schematic", 31 nets against 34.
Cause: the schematic gained XRN3, XRN4 (sink degeneration) and XRCN (under XMCNB), and its top
sources went to w=120u l=4u ng=12; layout/etal_buf.tcl still drew the earlier circuit.
Fix: the script draws XRN3 and XRN4 as 4 x 25 um segments in A B B A A B B A, XRCN as 6 x 26 um,
and the top sources as 24 units of w=10u l=4u in a row of their own between the XMTB units.
Guard: the lvs check of signoff/etal_buf.toml.
