import pytest

from tubsteer import decoder_netlist

KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
"""

PORTS = """module tubsteer_decoder (clk, rst_n, b, d, t);
 input clk;
 input rst_n;
 output [5:0] b;
 input [9:0] d;
 output [14:0] t;
"""


def module(body):
    inverters = "".join(f" sky130_fd_sc_hd__inv_1 i{index} (.A({source}), .Y({target}));\n"
                        for index, (source, target) in enumerate(
                            [("clk", "clk_b"), ("rst_n", "rst_b")]
                            + [(f"d[{bit}]", f"b[{bit}]") for bit in range(6)]
                            + [(f"d[{6 + bit % 4}]", f"t[{bit}]") for bit in range(15)]))
    return PORTS + inverters + body + "endmodule\n"


def test_ports_supplies_and_escaped_names():
    text, count, dropped = decoder_netlist.netlist(module(
        " sky130_fd_sc_hd__inv_1 \\u1$x (.A(\\thermometer[3] ), .Y(_02_));\n"
        " sky130_fd_sc_hd__fill_1 FILLER_0 ();\n"), KIT)
    lines = text.splitlines()
    assert lines[0] == ".subckt tubsteer_decoder " + " ".join(decoder_netlist.PORTS)
    assert "xi2 d0 vss vss dvdd dvdd b0 sky130_fd_sc_hd__inv_1" in lines
    assert "xu1_x thermometer_3 vss vss dvdd dvdd n02 sky130_fd_sc_hd__inv_1" in lines
    assert (count, dropped) == (24, 1)
    assert lines[-1] == ".ends tubsteer_decoder"


def test_an_open_output_gets_its_own_node():
    text, _, _ = decoder_netlist.netlist(module(" sky130_fd_sc_hd__inv_1 load (.A(clk));\n"), KIT)
    assert "xload clk vss vss dvdd dvdd open_load_y sky130_fd_sc_hd__inv_1" in text.splitlines()


@pytest.mark.parametrize("body, message", [
    (" sky130_fd_sc_hd__inv_1 bad (.Y(x));\n", "pin A"),
    (" sky130_fd_sc_hd__nand2_1 bad (.A(x), .B(y), .Y(z));\n", "not in the kit"),
    (" assign t[0] = d[0];\n", "assign"),
    (" sky130_fd_sc_hd__inv_1 bad (.A(1'b0), .Y(x));\n", "constant"),
])
def test_refuses_what_it_cannot_write(body, message):
    with pytest.raises(ValueError, match=message):
        decoder_netlist.netlist(module(body), KIT)


def test_refuses_a_port_with_no_cell():
    with pytest.raises(ValueError, match="ports with no cell"):
        decoder_netlist.netlist(PORTS + " sky130_fd_sc_hd__inv_1 i0 (.A(clk), .Y(x));\nendmodule\n", KIT)
