# 601: noise stretch row out of reach of etal_bias, one attempt with a degenerated mirror

Seen: noise_stretch (300 uV) unmet at every corner in the last whole run (386, 342 and 448 uV
at typ, slow and fast), the ramp line leading. The ramp line at 2.5 V, its worst level, was
measured again on 2026-12-25 with fixture C of benches/noise.sp alone (ngspice 45 by hand,
under the corner headers that `signoff sim signoff/etal.toml noise --corner C` writes) and
etal.noise's count window at the corner's searched trim (typ 7 from its ramp run; slow 11 and
fast 4 scaled from ramp runs at 15 and 7): 327, 364 and 295 uV at typ, slow and fast. At typ,
45 % of its power is etal_bias (MO3 112 uV, MP2 110, MP1 110, MN1 103) and 55 % the ramp's own
master, output and trim devices (XMO0 170 uV, XMD 138, XMM3 66, XMT2 58), flicker and thermal
about equal there.

Cause: ib_ramp carries the flicker noise of the bias loop into the count window, and the ramp's
own mirror adds as much again. With no bias noise at all the ramp line would still be 243, 272
and 215 uV; with the other lines of the last whole run (207, 184 and 242 uV) the channel would
be 319, 329 and 324 uV. No change to etal_bias alone meets 300 uV.

Tried: 100 kOhm of rppd in the sources of MP1 and MP2 (0.2 V at 2 uA). Each mirror device fell
from 110 to 37 uV at typ (each resistor adds 37 uV), and the ramp line fell to 297, 331 and
267 uV (-9 % at each corner). The ramp current moved by under 0.15 %. At slow MP2 keeps 0.47 V
from source to drain (0.68 V without). Run with the change, the start-up bench (`signoff sim
signoff/etal.toml startup --corner typ,slow,fast --schematic`, its records read by
etal.startup) finished its 1 us and 100 us supply ramps at typ and slow in the time there was:
11.1 us at typ and 11.4 us at slow, the slower ramp the worse (10.8 and 10.9 us in the last
whole run, on the earlier buffer), with the start-up device off afterwards. Its dip, the fast
corner, the headroom and drift benches, and the whole noise bench were not run with the change.
Without the change, the noise bench's trim search passed its 10-minute limit at typ and fast;
those runs had the comparator of failure 503, which rang in balance and slowed every ramp run.

Result: not adopted, because the start-up, drift and headroom rows are not yet shown to hold
with it. noise_stretch stays unmet, at 448 uV (fast) in the last whole run. Meeting it needs
the ramp's own mirror and the buffer line lower as well as the bias. Guard: the noise and
noise_stretch rows at every corner.
