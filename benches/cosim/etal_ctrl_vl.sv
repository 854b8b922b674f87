//------------------------------------------------------------------------------
// etal_ctrl_vl.sv   etal_ctrl with vector ports for d_cosim
//------------------------------------------------------------------------------
`timescale 1ns / 1ps
module etal_ctrl_vl (
    input  logic [ 7:0] din,   // clk rst_n tst trim[3:0] cmp
    output logic [17:0] dout   // smp rrst tst_o trim_o[3:0] code[9:0] eoc
);
  logic smp, rrst, tst_o, eoc;
  logic [3:0] trim_o;
  logic [9:0] code;

  etal_ctrl u_ctrl (
      .clk(din[7]), .rst_n(din[6]), .tst(din[5]), .trim(din[4:1]), .cmp(din[0]),
      .smp(smp), .rrst(rrst), .tst_o(tst_o), .trim_o(trim_o), .code(code), .eoc(eoc)
  );

  assign dout = {smp, rrst, tst_o, trim_o, code, eoc};
endmodule
