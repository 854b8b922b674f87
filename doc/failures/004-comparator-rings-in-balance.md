# 004: the comparator rang while balanced at high inputs

Seen: conv frames at 2.4, 2.5 and 2.8 V at typical ran six times slower than the others; in
balance (tracking) the comparator output toggled rail to rail and bout wiggled by 1.7 mV.
Cut down: etal_cmp alone with both inputs on one 2.4 V source, its ramp input through 20 kOhm
and its held input through 10 kOhm onto 4 pF, rang at 1.3 and 2.4 V; through 3 kOhm or less it
sat still. Cause: in the channel the ramp input reaches bout through etal_ramp's balance TG
(1 um / 0.45 um), whose resistance at 2.4 V (PMOS alone conducting) let the comparator's own
kickback flip it. Fix: balance TG widened to 3 um NMOS / 6 um PMOS (about 1.5 kOhm to 2.73 V);
the channel then sat still in balance at 0.1, 1.3, 2.4, 2.5 and 2.8 V. Guard: conv's frames at
every level, whose run time and codes show a ringing comparator.
