# etal_ctrl in ngspice (XSPICE d_cosim through Verilator)

The channel benches run the controller rtl/etal_ctrl.sv inside ngspice as a d_cosim instance.
benches/cosim/etal_ctrl_vl.sv wraps it with one input vector (clk rst_n tst trim[3:0] cmp) and
one output vector (smp rrst tst_o trim_o[3:0] code[9:0] eoc), in the module's port order, MSB
first; ngspice's vlnggen script builds it with Verilator into a shared library. Each command
bench builds its own copy in its run folder (benches/channel.py); `make -C benches/cosim`
builds build/cosim/etal_ctrl_vl.so for a deck run by hand:

    .model ctrl d_cosim simulation="$ROOT/build/cosim/etal_ctrl_vl.so"
    adut [dclk drst dtst dt3 dt2 dt1 dt0 dcmp]
    + [dsmp drrst dtsto do3 do2 do1 do0 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 deoc] ctrl

Analog signals enter through adc_bridge and leave through dac_bridge; a bridge's edge is 1 ns,
so a kit cell in transistors (sg13g2_buf_1 on VDDD) stands between a dac_bridge and etal_lsu.
Icarus (ivlng) is not used here: doc/failures/003-icarus-cosim-extra-clocks.md.
