# 003: the controller counted extra clocks under Icarus d_cosim

Seen: in the first conv frames at typical the code and the comparator's crossing time disagreed
by 2 to 90 clocks; the sampler opened after 121 clocks of tracking instead of 200. Cut down:
etal_ctrl alone in ngspice 45 through d_cosim with Icarus (ivlng), a 12.8 MHz clock and a cmp
(or tst) input toggling between clock edges: smp fell 40 clocks early (16.57 us, not 19.69 us);
with cmp held, the frame was right. Cause: the ivlng shim sees extra clock edges when another
input changes between edges (not isolated further; the RTL and its Icarus self-check are
unaffected). Fix: the channel benches build the same RTL through Verilator (ngspice's vlnggen,
benches/cosim/etal_ctrl_vl.sv: one input and one output vector); the same toggling test then
gives smp at 19.69 us. Guard: conv checks the controller's frame on its buffered outputs in
every run (1044 clocks of ramp, 16 of hold) and fails otherwise.
