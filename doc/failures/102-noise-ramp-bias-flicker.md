# 102: channel noise over 500 uV, the ramp current's 1/f noise from the reference

Seen: the noise bench (benches/noise.sp with etal.noise, schematic, levels 0.1, 1.3 and 2.5 V,
blocks as of 07:15 on 2026-12-25) gives vn_uv 682 uV at typical, 592 uV slow, 812 uV fast,
against the row's 500 uV (743, 673 and 800 uV with the earlier etal_bias, MN1 10u/4u). The ramp
line is 650 / 562 / 776 uV (budget 200), the buffer line 199 / 170 / 232 uV (budget 120), the
comparator 35 / 62 / 41 uV, kT/C 32 and 14 uV at typical.
Cause: the count window weights the ramp current's noise by T^2 up to 1/T (12.5 kHz), so its
1/f part rules. At 1.3 V, typical, 1 Hz to 6 kHz, 82 % of the ramp current's noise is flicker
noise of etal_bias (MO3 24 %, MN1 20 %, MP2 19 %, MP1 19 %), 8 % flicker of the ramp mirror
(MO0, MD), the rest thermal. The buffer line is the buffer's own folded-cascode sources
(MP3/MP4, MN3/MN4) and its bias diodes (MNB, MB1), thermal and flicker.
Fix tried, not yet in the block: MN1, MO1 to MO3, MP1 and MP2 at 3x W and 3x L (9x gate area,
same W/L) gave 387 uV typical, 343 uV slow and 449 uV fast (ramp line 326, 288 and 377 uV):
under 500 uV, not under the 300 uV stretch; the startup row stayed met (10.7 to 10.8 us). Guard:
the noise row at every corner.
