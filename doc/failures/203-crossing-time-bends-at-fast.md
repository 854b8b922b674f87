# 203: the crossing time bends at the bottom of the range at fast

Seen: hold bench at fast (ff, 3.6 V, 85 C, trim 7, 38.7 mV/us): tcross_nl_lsb = 0.113 clock
against the DR-5 budget of 0.05; the residual is +0.113 at 0.1 V, +0.058 at 0.2 V, +0.029 at
0.3 V, about 0 by 0.5 V. At the corner's searched code (RV-12; hold bench of 2026-12-26 before
the auto-zero) it reads 0.1326 at fast (code 4: +0.133, +0.070, +0.036 at 0.1, 0.2, 0.3 V),
0.0365 at typical (code 7) and 0.0206 at slow (code 11). After the auto-zero (bench reference
bout at S2's opening, extracted comparator) it reads 0.082 at fast (+0.082, +0.041, +0.011),
0.0142 at typical and 0.0247 at slow; the hold error is 0.0138, 0.0089 and 0.0083 LSB.

Cause: the ramp's own current. etal_ramp's output cascode XMOC (1 um long) carries an
impact-ionisation current from its n-well into C_R that grows as C_R's side falls: at cr = 0 V
its source-drain voltage is 3.42 V at fast (nx 0.18 V under VDDA). A DC sweep of etal_ramp and
etal_bias alone (the output held by a source, XMOC's well on its own 0 V source; scratch decks,
2026-12-26) gives at fast, code 4: output current +0.247 % at 0 V, +0.174 % at 0.1 V, +0.124 % at
0.2 V, +0.088 % at 0.3 V against 1.3 V (halving about every 0.13 V), with XMOC's well current
1.40, 1.00, 0.71 and 0.50 nA. That current scales with the channel current (1.20, 1.40 and
2.11 nA at 0 V for codes 0, 4 and 15), as impact ionisation does and drain leakage would not.
The crossing times that this curve alone gives (t = integral of C_R / I(v) dv, the line over
25 levels) bend by 0.1135 clock at fast (+0.113, +0.061, +0.024 at 0.1, 0.2, 0.3 V), 0.029 at
typical and 0.012 at slow: the bench's bend, its shape and its spread over corners.

Ruled out on the way (hold decks at fast, code 4, with a 0 V source in the comparator's ramp
input; the hold bench now prints these per level): the charge into the comparator's ramp input
comes back by the crossing to within 1 to 3 fC (0.1 mV of C_R, level-independent within 2 fC);
the drop across the ramp switch at the crossing is 0.027 to 0.037 mV up to 1.3 V; na and
ib_ramp move under 0.02 mV from before the release to the crossing; ib_cmp moves about -1.7 mV
at every level (the comparator decided), which does not reach the ramp.

Attempts (recorded): (1) the first run above, 0.113 clock. (2) With etal_bias at nine times the
area and its start-up reworked (failures 005, 006 and 102), 0.125 clock, still worst at 0.1 V.
(3) Half-size dummy switches on the comparator side of the balance TG, driven the other way,
to take up its channel charge: 0.173 clock, worse, so they were taken out again. (4) The balance
switch's NMOS narrowed from 3 um to 1 um, the PMOS carrying the path above |Vtp|, which cuts its
channel charge at 0.1 V (about 18 fC at 3.6 V) to a third: hold bench at fast on 2026-12-25
with the ratio trim of failure 501 at code 7 (38.5 mV/us), 0.1171 clock against 0.1178 with
3 um, still worst at 0.1 V. The switch's channel charge is not the cause; the NMOS stays at
3 um (failure 004). (5) XMOC's gate g2 held at 2.44 V instead of 2.91 V at fast (a 2.44 V source
in place of XMBN2 and XMBD in a scratch copy of the netlist, after the auto-zero): the DC excess
at 0 V falls to 0.078 % (0.057 % at 2.3 V), the top of the ramp unchanged (-0.006 % at 2.7 V),
and the hold bench at fast reads tcross_nl_lsb = 0.0171 clock (worst at 1.3 V; +0.003 at
0.1 V), code 4, hold error 0.0137 LSB.

(6) XMOC 2 um long at the same density (96u/2u), g2 unchanged; DC curve of etal_ramp and
etal_bias at the searched codes: bend 0.137 clock at fast (against 0.113), the excess at 0 V up
from +0.247 % to +0.285 %: the longer channel does not lower this current. (7) g2 as the lower of
the VDDA-referred bias and an NMOS diode stack through two PMOS followers (operating points
only): with a tail from ib it had a second stable state (ib at 0 V); with the tail from nb1 it
pulled g2 to 2.19 V at ff, 85 C, 3.0 V, below what 2.73 V at the top needs. (8) XMOC's n-well
on its own source nx, XMDC's on nd, MBD 10 to 15 um (the cascodes' body effect gone): the
impact-ionisation current returns through nx instead of reaching C_R. DC curve bend 0.0136 /
0.0049 / 0.0049 clock at fast / typ / slow, the top no worse at codes 0, 4 to 11 and 15; hold
bench (`signoff sim signoff/etal.toml hold`, 2026-12-26, comparator and buffer extracted):
tcross_nl_lsb 0.0219 / 0.0358 / 0.0249 clock at typ / slow / fast, hold error 0.0089 / 0.0084 /
0.0137 LSB; headroom ramp bow 0.008 / 0.023 LSB at slow / fast; trim one code to spare.

Fix: attempt (8), in ip/etal_ramp.spice. The ramp is not drawn yet: its layout needs the two
separate n-wells on nx and nd.
Guard: the hold bench's tcross_nl_lsb row at every corner.
