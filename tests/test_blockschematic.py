"""Tests of the logic and DAC views (larvix.blockschematic) and of their committed netlists."""
import re
from pathlib import Path

import pytest

from larvix import blockschematic as bs
from larvix import kit, schematic

NET = Path("designs/ampdac/netlist")

SMALL = r"""
module small (CLK, D, Q);
 input CLK;
 input [1:0] D;
 output Q;
 wire \code[0] ;
 wire net1;
 // registered bit
 sg13g2_dfrbpq_1 \bank_a[0]$_DFF_P_  (.RESET_B(net1),
    .D(D[1]),
    .Q(\code[0] ),
    .CLK(CLK));
 sg13g2_tiehi \bank_a[0]$_DFF_P__2  (.L_HI(net1));
endmodule
"""


@pytest.fixture(scope="module")
def cells():
    return bs.read_kit()


def logic_text(body="", extra_wires=""):
    """A netlist with the logic's ports: D[0] buffered onto every control."""
    lines = ["module ampdac_logic (CLK, INTERP, A_B, A_T, B_B, B_T, D);",
             " input CLK;", " input INTERP;", " output [3:0] A_B;", " output [15:1] A_T;",
             " output [3:0] B_B;", " output [15:1] B_T;", " input [7:0] D;", extra_wires]
    for k, port in enumerate(bs.CONTROLS):
        lines.append(f" sg13g2_buf_1 out{k} (.A(D[0]), .X({port}));")
    return "\n".join(lines) + "\n" + body + "endmodule\n"


def netlist(text, cells):
    return {inst.name: inst for inst in bs.logic_netlist(bs.parse_verilog(text), cells)}


def test_parser_reads_cells_escaped_names_and_buses():
    module = bs.parse_verilog(SMALL)
    assert module.name == "small"
    assert module.ports == {"CLK": "input", "D[0]": "input", "D[1]": "input", "Q": "output"}
    assert module.wires == {"\\code[0]", "net1"}
    flop, tie = module.instances
    assert (flop.cell, flop.name) == ("sg13g2_dfrbpq_1", "bank_a[0]$_DFF_P_")
    assert flop.pins == {"RESET_B": "net1", "D": "D[1]", "Q": "\\code[0]", "CLK": "CLK"}
    assert (tie.cell, tie.name, tie.pins) == ("sg13g2_tiehi", "bank_a[0]$_DFF_P__2", {"L_HI": "net1"})


def test_names_for_xschem():
    taken = set()
    assert bs.instance_name("bank_a[0]$_DFF_P_", taken) == "xbank_a_0_DFF_P"
    assert bs.instance_name("bank_a[0]$_DFF_P__2", taken) == "xbank_a_0_DFF_P_2"
    assert bs.instance_name("_11_", taken) == "x11"
    assert bs.instance_name("11", taken) == "x11_2"
    assert bs.instance_name("BANK_A[0]$_DFF_P_", taken) == "xBANK_A_0_DFF_P_3"
    assert bs.net_name("\\code[0]") == "code[0]"
    assert bs.net_name("\\a.b$c") == "a_b_c"
    assert bs.net_name("net7") == "net7"


@pytest.mark.parametrize("text, message", [
    ("module m (A); input A; assign B = A; endmodule", "unexpected 'assign'"),
    ("module m (A); input A; sg13g2_buf_1 u (A, B); endmodule", "by name"),
    ("module m (A); input A; sg13g2_buf_1 u (.A(A), .X(B)); endmodule", "net B is not declared"),
    ("module m (A); input [1:0] A; sg13g2_buf_1 u (.A(A), .X(A[0])); endmodule", "whole bus"),
    ("module m (A); input [1:0] A; sg13g2_buf_1 u (.A(A[2])); endmodule", "not one bit"),
    ("module m (A); input A; sg13g2_buf_1 u (.A(A) endmodule", "expected"),
    ("module m (A); input A;", "end of the file"),
    ("module m (A); input A; endmodule junk", "after endmodule"),
    ("module m (A); wire A; endmodule", "no direction"),
    ("module m (A); input A; sg13g2_buf_1 u (.A(A), .A(A)); endmodule", "connected twice"),
    ("\x00garbage", "unexpected character"),
    ("", "expected 'module'"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(bs.NetlistError, match=message):
        bs.parse_verilog(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bs.NetlistError, match="cannot be read"):
        bs.read_verilog(tmp_path / "6_final.v")
    with pytest.raises(bs.NetlistError, match="cannot be read"):
        bs.main(["--verilog", str(tmp_path / "6_final.v"), "--out", str(tmp_path)])


def test_logic_netlist_powers_every_cell_in_kit_order(cells):
    body = (" sg13g2_dfrbpq_1 \\flop$x  (.RESET_B(net1), .D(D[1]), .Q(\\code[0] ), .CLK(CLK));\n"
            " sg13g2_tiehi tie (.L_HI(net1));\n sg13g2_inv_1 load (.A(\\code[0] ));\n")
    got = netlist(logic_text(body, " wire net1;\n wire \\code[0] ;"), cells)
    assert list(got["xflop_x"].nets.items()) == [("Q", "code[0]"), ("CLK", "CLK"), ("D", "D[1]"),
                                                  ("RESET_B", "net1"), ("VDD", "VDD"), ("VSS", "VSS")]
    assert got["xload"].nets == {"Y": "open_load_Y", "A": "code[0]", "VDD": "VDD", "VSS": "VSS"}
    assert got["xout0"].nets == {"X": "A_B[0]", "A": "D[0]", "VDD": "VDD", "VSS": "VSS"}


def test_constants_go_to_the_rails(cells):
    got = netlist(logic_text(" sg13g2_nand2_1 g (.A(1'b1), .B(1'b0), .Y(n));\n", " wire n;"), cells)
    assert got["xg"].nets == {"Y": "n", "A": "VDD", "B": "VSS", "VDD": "VDD", "VSS": "VSS"}


@pytest.mark.parametrize("body, wires, message", [
    (" sg13g2_nand9_1 g (.A(D[1]), .Y(n));\n", " wire n;", "not a standard cell of the kit"),
    (" sg13g2_inv_1 g (.A(D[1]), .Z(n));\n", " wire n;", "has no pin Z"),
    (" sg13g2_nand2_1 g (.A(D[1]), .Y(n));\n", " wire n;", "input pin B of sg13g2_nand2_1 is not connected"),
    (" sg13g2_nand2_1 g (.A(D[1]), .B(), .Y(n));\n", " wire n;", "input pin B"),
    (" sg13g2_inv_1 g (.A(D[1]), .Y(1'b0));\n", "", "output pin Y on the constant"),
    (" sg13g2_inv_1 g (.A(1'bx), .Y(n));\n", " wire n;", "constant 1'bx"),
    (" sg13g2_inv_1 g (.A(n), .Y(m));\n", " wire n;\n wire m;", "net n has 0 drivers"),
    (" sg13g2_inv_1 g (.A(D[1]), .Y(A_T[3]));\n", "", r"net A_T\[3\] has 2 drivers"),
    (" sg13g2_inv_1 g (.A(D[1]), .Y(n));\n", " wire n;\n wire N;", "both become"),
    (" sg13g2_inv_1 g (.A(D[1]), .Y(VDD));\n", " wire VDD;", "both become VDD"),
])
def test_unexpected_logic_fails(cells, body, wires, message):
    with pytest.raises(bs.NetlistError, match=message):
        netlist(logic_text(body, wires), cells)


def test_ports_must_be_the_logics(cells):
    text = logic_text().replace("input [7:0] D;", "input [6:0] D;").replace("out0 (.A(D[0])", "out0 (.A(D[1])")
    with pytest.raises(bs.NetlistError, match=r"missing \['D\[7\]'\]"):
        netlist(text, cells)
    with pytest.raises(bs.NetlistError, match="INTERP is an output"):
        netlist(logic_text().replace("input INTERP;", "output INTERP;"), cells)


def test_port_order():
    assert bs.LOGIC_PORTS == (["CLK", "INTERP"] + [f"D[{k}]" for k in range(8)]
                              + [f"A_B[{k}]" for k in range(4)] + [f"A_T[{k}]" for k in range(1, 16)]
                              + [f"B_B[{k}]" for k in range(4)] + [f"B_T[{k}]" for k in range(1, 16)]
                              + ["VDD", "VSS"])
    assert bs.DAC_PORTS == ["OUT", "RF", "VDD", "VSS", "CLK"] + [f"D[{k}]" for k in range(7, -1, -1)] + ["INTERP"]
    sym, pins = bs.logic_sym("note")
    assert list(pins) == bs.LOGIC_PORTS
    assert re.findall(r"\{name=(\S+) dir=", sym) == bs.LOGIC_PORTS
    assert re.findall(r"\{name=(\S+) dir=", bs.dac_sym("note")[0]) == bs.DAC_PINS


def test_control_map_is_the_identity():
    mapping = bs.control_map()
    assert len(mapping) == 38
    assert mapping == {port: port for port in schematic.CORE_PORTS[3:]}


def kit_subckt(name):
    """The kit's pin list of one cell, read straight from its SPICE file."""
    path = kit.kit_root() / bs.KIT_SPICE
    line = next(line for line in path.read_text().splitlines() if line.startswith(f".subckt {name} "))
    return tuple(line.split()[2:])


def test_symbols_keep_the_kits_pin_order(cells):
    order = kit_subckt("sg13g2_dfrbpq_1")
    assert order == ("Q", "CLK", "D", "RESET_B", "VDD", "VSS")
    assert cells["sg13g2_dfrbpq_1"].pins == order
    sym, pins = bs.cell_sym("sg13g2_dfrbpq_1", cells["sg13g2_dfrbpq_1"], "note")
    assert tuple(re.findall(r"\{name=(\S+) dir=", sym)) == order
    assert 'type=primitive\nformat="@name @pinlist sg13g2_dfrbpq_1"' in sym


def test_kit_parsers_fail_on_garbled_files():
    with pytest.raises(bs.NetlistError, match="no .subckt"):
        bs.kit_pins("* nothing\n")
    with pytest.raises(bs.NetlistError, match="no module"):
        bs.kit_directions("// nothing\n")
    with pytest.raises(bs.NetlistError, match="declarations"):
        bs.kit_directions("module c (X, A);\n output X;\nendmodule\n")
    assert bs.kit_pins(".subckt c X A\n+ VDD VSS\n") == {"c": ("X", "A", "VDD", "VSS")}


def test_views_are_the_same_twice(tmp_path):
    body = " sg13g2_tielo t (.L_LO(n));\n sg13g2_xor2_1 x (.A(CLK), .B(n), .X(m));\n"
    source = tmp_path / "6_final.v"
    source.write_text(logic_text(body, " wire n;\n wire m;"))
    texts = []
    for run in ("a", "b"):
        bs.main(["--verilog", str(source), "--out", str(tmp_path / run)])
        texts.append({path.relative_to(tmp_path / run): path.read_bytes()
                      for path in sorted((tmp_path / run).rglob("*")) if path.is_file()})
    assert texts[0] == texts[1]
    assert sorted(map(str, texts[0])) == ["ampdac.sch", "ampdac.sym", "ampdac_logic.sch", "ampdac_logic.sym",
                                          "cells/sg13g2_buf_1.sym", "cells/sg13g2_tielo.sym",
                                          "cells/sg13g2_xor2_1.sym"]
    logic = texts[0][Path("ampdac_logic.sch")].decode()
    assert "generated by larvix.blockschematic (make block-schematic) from" in logic.splitlines()[6]
    assert "C {cells/sg13g2_xor2_1.sym} " in logic


def test_wrong_module_fails(tmp_path):
    source = tmp_path / "6_final.v"
    source.write_text(logic_text().replace("module ampdac_logic", "module other"))
    with pytest.raises(bs.NetlistError, match="not ampdac_logic"):
        bs.main(["--verilog", str(source), "--out", str(tmp_path)])


def joined(name):
    return re.sub(r"\n\+\s*", " ", (NET / name).read_text())


def test_committed_netlists_ports_and_subcircuits():
    text = joined("ampdac.spice")
    assert text.startswith("** generated by xschem from designs/ampdac/xschem/ampdac.sch (make block-schematic)")
    assert "\n.subckt ampdac " + " ".join(bs.DAC_PORTS) + "\n" in text
    subckts = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert sorted(subckts) == ["ampdac", "ampdac_array", "ampdac_core", "ampdac_logic", "ampdac_unit"]
    assert "\n.subckt ampdac_logic " + " ".join(bs.LOGIC_PORTS) + "\n" in joined("ampdac_logic.spice")
    assert "/work/" not in text


def test_committed_dac_joins_each_logic_control_to_its_core_control():
    text = joined("ampdac.spice")
    logic = re.search(r"^xlogic (.*) ampdac_logic$", text, re.M).group(1).split()
    core = re.search(r"^xcore (.*) ampdac_core$", text, re.M).group(1).split()
    logic_nets, core_nets = dict(zip(bs.LOGIC_PORTS, logic)), dict(zip(schematic.CORE_PORTS, core))
    assert len(logic) == len(bs.LOGIC_PORTS) and len(core) == len(schematic.CORE_PORTS)
    for port in bs.CONTROLS:
        assert logic_nets[port] == core_nets[port] == port
    assert core_nets["VSS"] == logic_nets["VSS"] == "VSS" and logic_nets["VDD"] == "VDD"


def test_committed_logic_uses_kit_cells_in_kit_order(cells):
    text = joined("ampdac_logic.spice")
    lines = re.findall(r"^x\S+ .* sg13g2_\w+$", text, re.M)
    assert len(lines) > 100
    for line in lines:
        words = line.split()
        assert len(words) == len(cells[words[-1]].pins) + 2, line
        assert words[-3:-1] == ["VDD", "VSS"], line
    assert not re.search(r"^\.subckt sg13g2_", joined("ampdac.spice"), re.M | re.I)
