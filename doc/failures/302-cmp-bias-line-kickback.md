# 302: the balanced comparator oscillated through its cascode bias lines

Seen: failure 200 (hold bench, typical, 2.0 V and above: cmp_h rail to rail at about 19 MHz
while rrst is high). Cut down to etal_cmp alone with etal_bias, the real etal_ramp balance
switch and etal_smp on C_H, both fed from a stiff 2.5 V (no buffer), typical: 89 output rises in
4 us, vramp - vhold 5.8 mV peak to peak; quiet at 0.5, 1.5 and 2.0 V. It happens within about
0.1 mV of the trip point (a bench offset of -0.05 to +0.05 mV in series with inp), where the
nominal comparator sits balanced above 2.2 V.
Cause: the output's edges reached the undecoupled bias lines (vcp 116 mV, vcn 38 mV, vbn 51 mV
peak to peak; the path is taken to be the cascodes' gate-drain capacitance, not isolated); the
folded nodes f1/f2 followed together (90 mV) and the input devices' gate capacitance passed that
to vramp (behind the balance switch, little capacitance) and vhold (on 4 pF) unequally: a
differential kick of several mV, against a linear range of under 1 mV, closing a relaxation
loop.
Fix: 0.94 pF of cap_cmim from vcp to vdda and from vcn to vssa (ip/etal_cmp.spice). Same
cut-down deck: no oscillation at 0.5 to 2.5 V, bench offsets -1 to +1 mV, typical; bias lines
under 0.3 mV peak to peak; at slow, fast and both crossings (levels 0.1, 2.0, 2.3, 2.5 V,
offsets -0.05 to +0.05 mV) none either. Rechecked after the PMOS tail went from 8 to 10 uA
(typical and ff, 85 C, 3.0 V): none. The buffer is not involved (stiff source).
Guard: the hold bench (hold_bal_nl_lsb and its run time, every corner); cmp_delay for the delay
and offset with the caps in place.
