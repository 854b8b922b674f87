# 200: the balanced comparator oscillates at the top of the input range

Seen: hold bench at typical (schematic, trim 7), levels 2.0 V and above: while rrst is high the
comparator's output cmp_h swings rail to rail at about 19 MHz (77 rises in 4 us at 2.5 V);
vramp - vhold moves 6.5 mV peak to peak, bout 2.6 mV and vhold 1.8 mV while tracking, and VDDA
draws 145 uA. The held value then depends on where in the cycle smp falls (up to 0.7 LSB), and a
level's run takes about 4 minutes instead of 20 to 60 s (0.34 ns time steps). Levels 0.1 to
1.9 V are quiet. At slow the same blocks disturbed vhold from 1.4 V up (hold_nl_lsb 0.23, 18
minutes on two workers).
Cause: with both inputs on bout (pre-balance, DR-5) the comparator sits at its trip point and its
own output edges kick charge back onto vramp and vhold unequally, a relaxation loop; the path
was through its undecoupled cascode bias lines and the narrow balance switch (failures 004, 302).
Fix: 0.94 pF cap_cmim on each of the comparator's bias lines vcp and vcn (302) and the balance
switch widened to 3 um / 6 um (004). Hold bench at typical with both: no level disturbed,
hold_nl_lsb 0.027, tcross_nl_lsb 0.045, hold_bal_nl_lsb 0.006, 170 s for 25 levels on two
workers (it took 15.5 minutes while the comparator rang).
Guard: benches/hold.py (hold_nl_lsb, hold_bal_nl_lsb at 25 levels, every corner); a ringing
comparator also shows in its run time.
