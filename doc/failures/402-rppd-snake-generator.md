# 402: rppd drawn with the generator's snake came out broken

Seen: first drc and lvs of the drawn buffer, XRP and XRN as `rppd w 0.5 l 47.5 nx 4 snake 1`:
Rppd.a, Rppd.b, Rppd.e, pSD.n, Sal.e at each resistor's lower end, and LVS found no rppd in
the layout (0 against 3).
Cause: taken to be the snake option of the kit's Magic rppd generator (the errors sit in its
resistor ends, not in the wiring); not isolated further, since the fix also moved the ring tie.
Fix: each resistor is a chain of straight `nx 1 bar 0` segments joined at alternate ends by the
wiring (8 x 23.75 um for XRP and XRN, 2 x 13 um for XRZ, later 6 x 26 um for XRCN and
4 x 25 um for XRN3 and XRN4); LVS merges the series segments.
Guard: the lvs and drc checks of signoff/etal_buf.toml.
