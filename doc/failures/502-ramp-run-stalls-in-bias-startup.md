# 502: a trim-search ramp run stopped in the bias's start-up at ff, 85 C, 3.0 V

Seen: crossing run of 2026-12-25 (benches/crossings.py, trim_here at ff, 85 C, bcs passives,
VDDA 3.0 V): the ramp run at trim 4 stopped with "timestep too small" at 1.42 us on
xadc.xbias.nb, etal_bias's loop node, while codes 7 and 3 ran; the search and the bench failed.
Cause: numerical, as in failure 202: 20 ns steps into the start-up edge of the bias loop (the
ramp's master now loads ib_ramp with more gate area); the trim deck had a 20 ns ceiling.
Fix: conv's trim deck holds the step to 10 ns over the first 6 us by a source of no consequence
with PWL corners every 10 ns (conv.startup_steps); the same run then reached 2.6 V in 1010.8
clocks, 46 s of one core. The PWL corners were later replaced by a 10 mV, 7 MHz sine into an
RC that holds the step the same way at about 0.4 of the time points (channel.startup_hold).
Guard: every trim search (conv, drift, power, noise, trim) at every corner and crossing.
