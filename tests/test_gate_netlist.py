"""Mapping of the synthesised netlist onto the kit's cell subcircuits."""

from pathlib import Path

import pytest

from zapthermo import gate_netlist

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "gate_netlist_small.v").read_text()
LIBRARY = gate_netlist.cell_ports((CASES / "gate_netlist_cells.spice").read_text())


def spice_lines():
    name, ports, instances = gate_netlist.parse_netlist(NETLIST)
    return gate_netlist.to_spice(name, ports, instances, LIBRARY).splitlines()


def test_port_order_of_the_library():
    assert LIBRARY["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert LIBRARY["sky130_fd_sc_hd__dfrtp_1"][:3] == ["CLK", "D", "RESET_B"]


def test_pins_follow_the_cell_port_order():
    lines = spice_lines()
    assert lines[1] == ".subckt pair vdd vss clk rst_n a q"
    # Supply pins map to vdd and vss; a net starting with "_" gets a letter in front.
    assert "x_1_ a vss vss vdd vdd n_0_ sky130_fd_sc_hd__inv_1" in lines
    assert "x_2_ clk n_0_ rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in lines
    assert lines[-1] == ".ends pair"


def test_unconnected_pin_fails():
    text = NETLIST.replace("    .RESET_B(rst_n)\n", "").replace(".Q(q),", ".Q(q)")
    name, ports, instances = gate_netlist.parse_netlist(text)
    with pytest.raises(ValueError, match="RESET_B"):
        gate_netlist.to_spice(name, ports, instances, LIBRARY)


def test_pin_the_cell_does_not_have_fails():
    text = NETLIST.replace(".Y(_0_)", ".Z(_0_)")
    name, ports, instances = gate_netlist.parse_netlist(text)
    with pytest.raises(ValueError):
        gate_netlist.to_spice(name, ports, instances, LIBRARY)


def test_cell_missing_from_the_library_fails():
    text = NETLIST.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2")
    name, ports, instances = gate_netlist.parse_netlist(text)
    with pytest.raises(ValueError, match="inv_2"):
        gate_netlist.to_spice(name, ports, instances, LIBRARY)


def test_assign_fails():
    text = NETLIST.replace("  wire _0_;\n", "  wire _0_;\n  assign q = a;\n")
    with pytest.raises(ValueError, match="assign"):
        gate_netlist.parse_netlist(text)


def test_unparsed_text_fails():
    text = NETLIST.replace("  wire _0_;\n", "  wire _0_;\n  always @(posedge clk) q <= a;\n")
    with pytest.raises(ValueError, match="unparsed"):
        gate_netlist.parse_netlist(text)


def test_empty_module_fails():
    with pytest.raises(ValueError):
        gate_netlist.parse_netlist("module empty(a);\n  input a;\n  wire a;\nendmodule\n")
    with pytest.raises(ValueError):
        gate_netlist.parse_netlist("")


def test_clock_gate_with_an_escaped_name():
    library = gate_netlist.cell_ports(
        ".subckt sky130_fd_sc_hd__dlclkp_2 CLK GATE VGND VNB VPB VPWR GCLK\n.ends\n")
    text = ("module gate(clk, enable, gated);\n  input clk;\n  input enable;\n  output gated;\n"
            "  sky130_fd_sc_hd__dlclkp_2 \\run_gate.drive_2.gate  (\n"
            "    .CLK(clk),\n    .GATE(enable),\n    .GCLK(gated)\n  );\nendmodule\n")
    name, ports, instances = gate_netlist.parse_netlist(text)
    lines = gate_netlist.to_spice(name, ports, instances, library).splitlines()
    assert "x_run_gate_drive_2_gate clk enable vss vss vdd vdd gated sky130_fd_sc_hd__dlclkp_2" in lines


# Two gates in series, joined by a net that flattening left with an escaped name
CHAINED_GATES = (
    "module gates(clk, enable, gated);\n  input clk;\n  input enable;\n  output gated;\n"
    "  wire \\control_gate.clk ;\n"
    "  sky130_fd_sc_hd__dlclkp_2 \\root_gate.drive_2.gate  (\n"
    "    .CLK(clk),\n    .GATE(enable),\n    .GCLK(\\control_gate.clk )\n  );\n"
    "  sky130_fd_sc_hd__dlclkp_2 \\run_gate.drive_2.gate  (\n"
    "    .CLK(\\control_gate.clk ),\n    .GATE(enable),\n    .GCLK(gated)\n  );\nendmodule\n")
GATE_LIBRARY = ".subckt sky130_fd_sc_hd__dlclkp_2 CLK GATE VGND VNB VPB VPWR GCLK\n.ends\n"


def test_escaped_net_name_joins_two_cells():
    library = gate_netlist.cell_ports(GATE_LIBRARY)
    name, ports, instances = gate_netlist.parse_netlist(CHAINED_GATES)
    lines = gate_netlist.to_spice(name, ports, instances, library).splitlines()
    assert "x_root_gate_drive_2_gate clk enable vss vss vdd vdd control_gate_clk sky130_fd_sc_hd__dlclkp_2" in lines
    assert "x_run_gate_drive_2_gate control_gate_clk enable vss vss vdd vdd gated sky130_fd_sc_hd__dlclkp_2" in lines


def test_nets_that_map_to_one_name_fail():
    text = CHAINED_GATES.replace(".GCLK(gated)", ".GCLK(control_gate_clk)").replace(
        "  wire \\control_gate.clk ;\n", "  wire \\control_gate.clk ;\n  wire control_gate_clk;\n")
    library = gate_netlist.cell_ports(GATE_LIBRARY)
    name, ports, instances = gate_netlist.parse_netlist(text)
    with pytest.raises(ValueError, match="both become"):
        gate_netlist.to_spice(name, ports, instances, library)
