# ------------------------------------------------------------------------------
# test_gates.py   gate-level Verilog to SPICE
# ------------------------------------------------------------------------------

import pytest

from islqcam.gates import NetlistError, subcircuit

LIBRARY = """
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A
+ B VDD VSS
.ends
"""

VERILOG = """
module seq(CLK, RSTN, OUT);
  input CLK;
  input RSTN;
  output [1:0] OUT;
  wire _1_;
  sg13g2_nand2_1 _5_ (
    .A(OUT[1]),
    .B(RSTN),
    .Y(_1_)
  );
  sg13g2_dfrbpq_1 _6_ (
    .CLK(CLK),
    .D(_1_),
    .Q(OUT[1]),
    .RESET_B(RSTN)
  );
  assign OUT[0] = _1_;
endmodule
"""


def test_pins_follow_the_library_order_and_bus_bits_become_nodes():
    text = subcircuit(VERILOG, LIBRARY, "registers")
    lines = text.splitlines()
    assert lines[0] == ".subckt registers CLK RSTN OUT0 OUT1 VDD VSS"
    assert "X_5_ _1_ OUT1 RSTN VDD VSS sg13g2_nand2_1" in lines
    assert "X_6_ OUT1 CLK _1_ RSTN VDD VSS sg13g2_dfrbpq_1" in lines
    assert "VOUT0 OUT0 _1_ 0" in lines
    assert lines[-1] == ".ends registers"


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="sg13g2_nor2_1"):
        subcircuit(VERILOG.replace("sg13g2_nand2_1 _5_", "sg13g2_nor2_1 _5_"), LIBRARY, "r")


def test_unconnected_or_extra_pin_fails():
    with pytest.raises(NetlistError, match="pin B"):
        subcircuit(VERILOG.replace(".B(RSTN),", ""), LIBRARY, "r")
    with pytest.raises(NetlistError, match="no pins"):
        subcircuit(VERILOG.replace(".B(RSTN),", ".B(RSTN), .C(CLK),"), LIBRARY, "r")


def test_constant_or_empty_netlist_fails():
    with pytest.raises(NetlistError):
        subcircuit(VERILOG.replace(".B(RSTN)", ".B(1'h1)"), LIBRARY, "r")
    with pytest.raises(NetlistError, match="no cell"):
        subcircuit("module seq(A);\n  input A;\nendmodule\n", LIBRARY, "r")


def test_a_bus_assigned_from_a_concatenation_keeps_its_bit_order():
    verilog = VERILOG.replace("  assign OUT[0] = _1_;\n",
                              "  wire low;\n  assign low = _1_;\n"
                              "  wire [1:0] both;\n  assign both = { OUT[1], low };\n"
                              "  output [1:0] COPY;\n  assign COPY = both;\n"
                              "  assign OUT[0] = COPY[0];\n")
    verilog = verilog.replace("module seq(CLK, RSTN, OUT);", "module seq(CLK, RSTN, OUT, COPY);")
    lines = subcircuit(verilog, LIBRARY, "registers").splitlines()
    assert "VCOPY1 COPY1 OUT1 0" in lines
    assert "VCOPY0 COPY0 _1_ 0" in lines
    assert "VOUT0 OUT0 _1_ 0" in lines


def test_a_port_that_reaches_no_cell_fails():
    with pytest.raises(NetlistError, match="OUT0"):
        subcircuit(VERILOG.replace("  assign OUT[0] = _1_;\n", ""), LIBRARY, "r")
    with pytest.raises(NetlistError, match="joins 2 bits to 1"):
        subcircuit(VERILOG.replace("  assign OUT[0] = _1_;\n", "  assign OUT = _1_;\n"),
                   LIBRARY, "r")
