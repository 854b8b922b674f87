#-------------------------------------------------------------------------------
# test_v2spice.py   gate-level Verilog to SPICE
#-------------------------------------------------------------------------------
"""Tests of flow/v2spice.py: known answer on a two-cell netlist, and inputs it must refuse."""
import pytest

from flow.v2spice import convert, kit_ports, net

KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

NETLIST = """\
module top(clk, rst_n, q);
  input clk;
  input rst_n;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  sg13g2_inv_1 _1_ ( .A(q[1]), .Y(_0_) );
  sg13g2_dfrbpq_1 _2_ ( .CLK(clk), .D(_0_), .Q(q[1]), .RESET_B(rst_n) );
  assign q[0] = q[1];
endmodule
"""


def test_known_netlist():
    text, cells = convert(NETLIST, kit_ports(KIT))
    assert cells == 2
    lines = text.splitlines()
    assert ".subckt top_gates clk rst_n q_1 q_0 vddd vss" in lines
    # kit port order, not the Verilog pin order: inv is Y A VDD VSS
    assert "X_1_ _0_ q_1 vddd vss sg13g2_inv_1" in lines
    assert "X_2_ q_1 clk _0_ rst_n vddd vss sg13g2_dfrbpq_1" in lines
    # the alias q[0] = q[1] becomes a 0 V link, not a lost port
    assert "V_q_0 q_0 q_1 0" in lines


def test_net_names():
    assert net("code[3]") == "code_3"
    assert net("\\fcnt[10] ") == "fcnt_10"
    with pytest.raises(ValueError):
        net("a & b")


def test_unknown_cell_refused():
    bad = NETLIST.replace("sg13g2_inv_1 _1_", "sg13g2_inv_9 _1_")
    with pytest.raises(ValueError):
        convert(bad, kit_ports(KIT))


def test_pin_not_on_cell_refused():
    bad = NETLIST.replace(".A(q[1])", ".B(q[1])")
    with pytest.raises(ValueError):
        convert(bad, kit_ports(KIT))


def test_constant_assign_and_empty_refused():
    with pytest.raises(ValueError):
        convert(NETLIST.replace("assign q[0] = q[1];", "assign q[0] = 1'b0;"), kit_ports(KIT))
    with pytest.raises(ValueError):
        convert("garbage", kit_ports(KIT))
