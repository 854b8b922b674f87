# 403: the cap_cmim generator clamped the Miller capacitor to 30 um

Seen: a trial cell of `magic::gencell sg13g2::cap_cmim ... w 60.5 l 60.5` came out 30 x 30 um
(1.37 pF, not 5.5 pF); Magic only printed "Capacitor width must be <= 30" on stderr.
Cause: the generator's defaults hold wmax and lmax of 30 um; the kit's DRC deck has no such
limit (MIM.gR bounds the total area per chip only).
Fix: the script passes `wmax 100 lmax 100` with the size, and XCC is drawn 60.5 um square.
Guard: lvs of signoff/etal_buf.toml compares the cap_cmim size within 1 %.
