# 002: the self-biased reference oscillated in the channel

Seen: the first conv trim-search run at typical took 1.1 ns steps; the buffer output swung
0.85 to 1.46 V at 2.9 MHz during tracking. Cut down: the buffer with an ideal 5 uA bias was
quiet; etal_bias alone with diode loads oscillated (na 0.46 to 1.23 V, nb rail to rail).
Cause: the Vgs/R loop (MN1, follower MN2, PMOS mirror) had no dominant pole: only gate and
wire capacitance on its high-impedance node nb. Fix: 3 pF cap_cmim from nb to vssa (0.5 pF still
rang at typical; 1 to 3 pF settled at slow, typical and fast). Guard: the startup bench (every
corner, fast and slow ramps, a dip) and every channel bench, whose runs slow down tenfold when
the reference rings.
