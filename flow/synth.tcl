#-------------------------------------------------------------------------------
# synth.tcl   etal_ctrl onto sg13g2_stdcell for the power bench
#-------------------------------------------------------------------------------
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
