# synth.tcl: maps etal_ctrl onto sg13g2_stdcell (typ, 1.2 V, 25 C) for the power bench.
# Run from the project's root:  make -C flow netlist   (yosys -c flow/synth.tcl)
# Writes $ETAL_FLOW_OUT/etal_ctrl.v (default build/flow; the power bench sets its run folder), the
# gate-level Verilog of kit cells; flow/v2spice.py then writes etal_ctrl_gates.spice beside it, a
# subcircuit of kit-cell instances with VDD and VSS pins.
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(ETAL_FLOW_OUT)]} { set out $::env(ETAL_FLOW_OUT) } else { set out build/flow }
file mkdir $out
read_liberty -lib $lib
read_slang rtl/etal_ctrl.sv --top etal_ctrl
hierarchy -check -top etal_ctrl
synth -top etal_ctrl -flatten
# flops with asynchronous reset onto the kit's flops, then the logic onto its gates
dfflibmap -liberty $lib
abc -liberty $lib
# constants from tie cells, nothing left undriven
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
tee -o $out/etal_ctrl_stat.txt stat -liberty $lib
check -assert
write_verilog -noattr -noexpr $out/etal_ctrl.v
