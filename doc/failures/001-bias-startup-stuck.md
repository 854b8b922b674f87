# 001: the self-biased reference did not start

Seen: the first operating-point runs of etal_bias at typical (before any channel bench) left
the loop at zero current, or with the start-up device still conducting. Cause: the start-up
device MS3 first went from the PMOS diode nc to vssa, so the current it drew starved the
follower MN2 instead of lifting na; and a strong always-on MS1 kept MS3 on after start. Fix:
MS3 ends on na (it feeds R1, which starts the loop), and MS1 is a weak, long PMOS. Guard: the
startup bench (fast and slow supply ramps and a dip, final currents within 0.5x to 2x of
typical, MS3's current printed) at every corner.
