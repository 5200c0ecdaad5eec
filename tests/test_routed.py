import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import routed  # noqa: E402

ROUTED = os.path.join(os.path.dirname(__file__), "..", "measure", "routed.py")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")

# a few cells in the kit's own form, one of them with its pins in an order unlike the Verilog's
CELLS = """* Library name: sg13g2_stdcell
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
XN0 GCLK CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n m=1
XD0 A VDD dpantenna l=1.34u w=1.05u m=1
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
"""

CELL_VERILOG = """module sg13g2_inv_1 (Y, A);
  output Y;
  input A;
endmodule
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
  output Q;
  input CLK, D, RESET_B;
endmodule
module sg13g2_lgcp_1 (GCLK, CLK, GATE);
  output GCLK;
  input CLK, GATE;
endmodule
module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
  output Q, Q_N;
  input CLK, D, RESET_B;
endmodule
module sg13g2_antennanp (A);
  input A;
endmodule
module sg13g2_fill_1 ();
endmodule
"""

NETLIST = """module top (clk,
    rst_n,
    q);
 input clk;
 input rst_n;
 output [1:0] q;

 wire gclk;
 wire \\state[0] ;

 // gated clock and two flops
 sg13g2_lgcp_1 gate (.CLK(clk), .GATE(rst_n), .GCLK(gclk));
 sg13g2_dfrbpq_1 \\state[0]$_DFF_  (.RESET_B(rst_n),
    .D(q[1]),
    .Q(\\state[0] ),
    .CLK(gclk));
 sg13g2_inv_1 _1_ (.A(\\state[0] ), .Y(q[1]));
 sg13g2_dfrbp_1 _2_ (.CLK(gclk), .D(q[1]), .Q(q[0]), .RESET_B(rst_n));
 sg13g2_antennanp ANTENNA_1 (.A(clk));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
"""


def spef(entries):
    """A SPEF in OpenROAD's form with one *D_NET a (name, total) entry, its caps adding up."""
    names = sorted({name for name, _ in entries})
    lines = ['*SPEF "ieee 1481-1999"', '*DESIGN "top"', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER []", "*T_UNIT 1 NS", "*C_UNIT 1 PF",
             "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*NAME_MAP"]
    lines += [f"*{i + 1} {name}" for i, name in enumerate(names)] + [""]
    lines += ["*PORTS", "clk I", "rst_n I", "q[0] O", "q[1] O", ""]
    for name, total in entries:
        index = names.index(name) + 1
        lines += [f"*D_NET *{index} {total}", "*CONN", f"*I *9:A I *D sg13g2_inv_1", "*CAP",
                  f"1 *{index}:1 {total / 2}", f"2 *{index}:2 *7:3 {total / 2}", "*RES",
                  f"1 *{index}:1 *{index}:2 10.0", "*END", ""]
    return "\n".join(lines)


WIRES = [("clk", 0.002), ("rst_n", 0.003), (r"q[0]", 0.001), (r"q[1]", 0.0015), ("gclk", 0.004),
         (r"state\[0\]", 0.0005)]


def convert(netlist=NETLIST, wires=WIRES, cells=CELLS, verilog=CELL_VERILOG):
    return routed.convert(routed.read_verilog(netlist, "top.v"), routed.read_spef(spef(wires), "top.spef"),
                          routed.kit_cells(cells, "cells.spice"), routed.kit_outputs(verilog, "cells.v"))


def lines(text, start):
    return [line.split() for line in text.splitlines() if line.startswith(start)]


def test_pins_follow_the_kit_order_and_supplies_join():
    text = convert()
    assert lines(text, ".subckt") == [[".subckt", "top", "VDD", "VSS", "clk", "rst_n", "q1", "q0"]]
    cells = {words[-1]: words[1:-1] for words in lines(text, "x") if not words[0].startswith("xc_")}
    # the flop in the kit's order Q CLK D RESET_B, whatever the Verilog's order
    assert cells["sg13g2_dfrbpq_1"] == ["state_0_", "gclk", "q1", "rst_n", "VDD", "VSS"]
    assert cells["sg13g2_inv_1"] == ["q1", "state_0_", "VDD", "VSS"]


def test_a_cell_on_no_list_maps_by_its_kit_pins():
    cells = {words[-1]: words[1:-1] for words in lines(convert(), "x")}
    assert cells["sg13g2_lgcp_1"] == ["gclk", "clk", "rst_n", "VDD", "VSS"]


def test_fill_is_left_out_and_antenna_kept():
    text = convert()
    assert "sg13g2_fill_1" not in " ".join(" ".join(w) for w in lines(text, "x"))
    assert "left out, no device in the kit's subcircuit: 1 sg13g2_fill_1" in text
    cells = {words[-1]: words[1:-1] for words in lines(text, "x")}
    assert cells["sg13g2_antennanp"] == ["clk", "VDD", "VSS"]


def test_open_output_gets_its_own_node():
    cells = {words[-1]: words[1:-1] for words in lines(convert(), "x")}
    q, q_n = cells["sg13g2_dfrbp_1"][:2]
    assert q == "q0" and q_n.startswith("open_")


def test_wire_capacitance_from_the_spef_to_vss():
    caps = {words[1]: words for words in lines(convert(), "xc_")}
    assert caps["gclk"][2:] == ["VSS", "cparasitic", "c=4f"]
    assert caps["state_0_"][-1] == "c=0.5f"
    assert caps["q1"][-1] == "c=1.5f"
    assert len(caps) == len(WIRES)


def test_unknown_cell_fails():
    with pytest.raises(routed.RoutedError, match="sg13g2_nokit_1 .* not in the kit"):
        convert(NETLIST.replace("sg13g2_inv_1 _1_", "sg13g2_nokit_1 _1_"))


def test_unknown_pin_fails():
    with pytest.raises(routed.RoutedError, match="no pin B"):
        convert(NETLIST.replace(".A(\\state[0] )", ".B(\\state[0] )"))


def test_open_input_fails():
    with pytest.raises(routed.RoutedError, match="input D of _2_"):
        convert(NETLIST.replace(".D(q[1]), .Q(q[0])", ".Q(q[0])"))


def test_unparsed_verilog_fails():
    with pytest.raises(routed.RoutedError, match="top.v:9: unparsed"):
        convert(NETLIST.replace(" wire gclk;", " wire gclk;\n always @(clk) x = 1;"))
    with pytest.raises(routed.RoutedError, match="unparsed text"):
        convert(NETLIST.replace("// gated", "# gated"))


def test_constant_on_a_pin_fails():
    with pytest.raises(routed.RoutedError, match="constant 1'b0"):
        convert(NETLIST.replace(".GATE(rst_n)", ".GATE(1'b0)"))


def test_unparsed_spef_fails():
    text = spef(WIRES).replace("*RES\n1 *1:1", "*RES\nnot a resistor\n1 *1:1", 1)
    with pytest.raises(routed.RoutedError, match="unparsed line: not a resistor"):
        routed.read_spef(text, "top.spef")
    with pytest.raises(routed.RoutedError, match="capacitance unit"):
        routed.read_spef(spef(WIRES).replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"), "top.spef")


def test_spef_total_must_match_its_entries():
    text = spef(WIRES).replace("*D_NET *1 0.002", "*D_NET *1 0.0021")
    with pytest.raises(routed.RoutedError, match="totals"):
        routed.read_spef(text, "top.spef")


def test_net_without_capacitance_fails():
    with pytest.raises(routed.RoutedError, match="gclk has no capacitance"):
        convert(wires=[w for w in WIRES if w[0] != "gclk"])


def test_spef_net_not_in_the_netlist_fails():
    with pytest.raises(routed.RoutedError, match="not in the netlist: other"):
        convert(wires=WIRES + [("other", 0.001)])


def test_missing_file_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "cells.v").write_text(CELL_VERILOG)
    (tmp_path / "top.v").write_text(NETLIST)
    result = subprocess.run([sys.executable, ROUTED, str(tmp_path / "top.v"), str(tmp_path / "none.spef"),
                             str(tmp_path / "cells.spice"), str(tmp_path / "cells.v"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "none.spef" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_whole_run_writes_the_subcircuit(tmp_path):
    for name, text in (("cells.spice", CELLS), ("cells.v", CELL_VERILOG), ("top.v", NETLIST), ("top.spef", spef(WIRES))):
        (tmp_path / name).write_text(text)
    names = [str(tmp_path / n) for n in ("top.v", "top.spef", "cells.spice", "cells.v", "out.spice")]
    subprocess.run([sys.executable, ROUTED, *names], check=True)
    text = (tmp_path / "out.spice").read_text()
    assert "generated by measure/routed.py from top.v and top.spef" in text
    assert text.rstrip().endswith(".ends top")


def test_the_kits_own_cells_read():
    cells = routed.kit_cells(routed.read(os.path.join(KIT, "spice", "sg13g2_stdcell.spice")), "kit")
    outputs = routed.kit_outputs(routed.read(os.path.join(KIT, "verilog", "sg13g2_stdcell.v")), "kit")
    assert cells["sg13g2_lgcp_1"][0] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert outputs["sg13g2_lgcp_1"] == {"GCLK"}
    assert cells["sg13g2_fill_1"][1] == 0 and cells["sg13g2_antennanp"][1] == 2
    assert all(set(routed.SUPPLIES) <= set(pins) for pins, _ in cells.values())
