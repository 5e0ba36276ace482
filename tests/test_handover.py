"""Tests of the block's hand-over views against each other (larvix.handover)."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from larvix.handover import (GDS, NETLIST, SCHEMATIC, SYMBOL, ViewError, compare, expand, layout_pins, main,
                             netlist_ports, schematic_pins, symbol_pins)

BITS = ["OUT", "RF", "VDD", "VSS", "CLK"] + [f"D[{k}]" for k in range(7, -1, -1)] + ["INTERP"]


def views(layout, symbol=SYMBOL, schematic=SCHEMATIC, netlist=NETLIST):
    return compare(symbol_pins(symbol), schematic_pins(schematic), netlist_ports(netlist, "ampdac"),
                   layout_pins(layout, "ampdac"))


def tiny_gds(folder, labels, child_labels=()):
    """A cell ampdac with one Metal2 pin box and label per name, and a child cell with labels of its own."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ampdac")
    pin, text = ly.layer(10, 2), ly.layer(10, 25)
    for i, name in enumerate(labels):
        top.shapes(pin).insert(db.Box(i * 2000, 0, i * 2000 + 1000, 1000))
        top.shapes(text).insert(db.Text(name, db.Trans(db.Point(i * 2000 + 500, 500))))
    child = ly.create_cell("child")
    for name in child_labels:
        child.shapes(text).insert(db.Text(name, db.Trans(db.Point(0, 0))))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(0, 5000))))
    path = Path(folder) / "tiny.gds"
    ly.write(str(path))
    return path


def planted(tmp_path, source, old, new, count=1):
    """A copy of a view with one text edit."""
    text = source.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


# committed views

def test_committed_views_agree(capsys):
    assert GDS.is_file(), f"missing {GDS}: run `make block`"
    assert compare(symbol_pins(SYMBOL), schematic_pins(SCHEMATIC), netlist_ports(NETLIST, "ampdac"),
                   layout_pins(GDS, "ampdac")) == []
    assert main([]) == 0
    assert capsys.readouterr().out == "views: 14 pins agree in symbol, schematic, netlist and layout\n"


def test_committed_views_hold_the_expected_pins():
    assert [bit for pin in symbol_pins(SYMBOL) for bit in expand(pin.name)] == BITS
    assert netlist_ports(NETLIST, "ampdac") == BITS
    assert layout_pins(GDS, "ampdac") == sorted(BITS)


def check_drawing(symbol):
    pins = {pin.name: pin for pin in symbol_pins(symbol)}
    assert [name for name in pins if name.startswith("D")] == ["D[7:0]"], "data bus"
    assert all(pin.x < 0 for pin in pins.values() if pin.direction == "in"), "inputs on the left"
    assert pins["OUT"].x > 0 and pins["OUT"].direction == "out", "OUT on the right"
    assert pins["VDD"].y == min(pin.y for pin in pins.values()), "VDD at the top"
    assert pins["VSS"].y == max(pin.y for pin in pins.values()), "VSS at the bottom"
    bus = pins["D[7:0]"]
    stubs = [line for line in symbol.read_text().splitlines()
             if re.fullmatch(rf"L 4 (\S+ \S+ )?{bus.x:g} {bus.y:g}( \S+ \S+)? \{{.*\}}", line)]
    assert len(stubs) == 1 and "bus=true" in stubs[0], f"bus stub {stubs}"


def test_symbol_is_drawn_as_expected():
    check_drawing(SYMBOL)


@pytest.mark.parametrize("old, new, match", [
    ("L 4 -100 60 -80 60 {bus=true}", "L 4 -100 60 -80 60 {}", "bus stub"),
    ("B 5 97.5 17.5 102.5 22.5 {name=OUT", "B 5 -102.5 17.5 -97.5 22.5 {name=OUT", "OUT on the right"),
    ("B 5 -102.5 77.5 -97.5 82.5 {name=INTERP", "B 5 97.5 77.5 102.5 82.5 {name=INTERP", "inputs on the left"),
    ("B 5 -2.5 -22.5 2.5 -17.5 {name=VDD", "B 5 -2.5 117.5 2.5 122.5 {name=VDD", "VDD at the top"),
    ("B 5 -2.5 117.5 2.5 122.5 {name=VSS", "B 5 -2.5 -22.5 2.5 -17.5 {name=VSS", "VSS at the bottom"),
    ("B 5 -102.5 57.5 -97.5 62.5 {name=D[7:0] dir=in}",
     "B 5 -102.5 57.5 -97.5 62.5 {name=D[7:1] dir=in}\nB 5 -102.5 97.5 -97.5 102.5 {name=D[0] dir=in}",
     "data bus"),
], ids=["stub not a bus", "OUT on the left", "input on the right", "VDD at the bottom", "VSS at the top",
        "bus split"])
def test_planted_drawing_fault_fails(tmp_path, old, new, match):
    with pytest.raises(AssertionError, match=match):
        check_drawing(planted(tmp_path, SYMBOL, old, new))


# planted faults

@pytest.mark.parametrize("view, old, new, sentence", [
    (SYMBOL, "B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}\n", "",
     "CLK is in the schematic but not in the symbol"),
    (SYMBOL, "name=D[7:0]", "name=D[0:7]",
     "the netlist's ports OUT RF VDD VSS CLK D[7] D[6]"),
    (SYMBOL, "name=OUT dir=out", "name=OUT dir=in",
     "OUT is an input in the symbol but an output in the schematic"),
    (SCHEMATIC, "C {iopin.sym} -600 -310 0 0 {name=p4 lab=VSS}\n", "",
     "VSS is in the symbol but not in the schematic"),
    (SCHEMATIC, "C {opin.sym} -600 -400 0 0 {name=p1 lab=OUT}", "C {iopin.sym} -600 -400 0 0 {name=p1 lab=OUT}",
     "OUT is an output in the symbol but bidirectional in the schematic"),
    (NETLIST, "D[1] D[0] INTERP\n", "D[0] D[1] INTERP\n",
     "the netlist's ports OUT RF VDD VSS CLK D[7] D[6] D[5] D[4] D[3] D[2] D[0] D[1] INTERP are not"),
    (NETLIST, "D[0] INTERP\n", "D[0] INTERP EXTRA\n",
     "EXTRA is in the netlist but not in the symbol"),
    (NETLIST, "D[0] INTERP\n", "D[0]\n+ INTERP\n", None),
], ids=["symbol pin removed", "bus reversed", "output made input", "schematic pin removed",
        "schematic pin kind", "netlist order", "netlist port extra", "continuation line agrees"])
def test_planted_view_fault_is_reported(tmp_path, view, old, new, sentence):
    edited = planted(tmp_path, view, old, new)
    problems = views(**{{SYMBOL: "symbol", SCHEMATIC: "schematic", NETLIST: "netlist"}[view]: edited},
                     layout=tiny_gds(tmp_path, BITS))
    if sentence is None:
        assert problems == []
    else:
        assert any(problem.startswith(sentence) for problem in problems), problems


def test_layout_label_missing_is_reported(tmp_path):
    assert views(layout=tiny_gds(tmp_path, BITS)) == []
    assert views(layout=tiny_gds(tmp_path, [bit for bit in BITS if bit != "D[3]"])) == [
        "D[3] is in the symbol but not in the layout"]


def test_layout_label_extra_or_in_a_child_is_reported(tmp_path):
    assert views(layout=tiny_gds(tmp_path, BITS + ["D[8]"])) == ["D[8] is in the layout but not in the symbol"]
    top = [bit for bit in BITS if bit != "VSS"]
    assert views(layout=tiny_gds(tmp_path, top, child_labels=["VSS"])) == [
        "VSS is in the symbol but not in the layout"]


def test_every_disagreement_is_a_sentence(tmp_path):
    symbol = planted(tmp_path, SYMBOL, "name=RF dir=in", "name=RF dir=out")
    problems = views(symbol=symbol, layout=tiny_gds(tmp_path, BITS[:-1]))
    assert problems == ["RF is an output in the symbol but an input in the schematic",
                        "INTERP is in the symbol but not in the layout"]


@pytest.mark.parametrize("old, new, match", [
    ("B 5 -102.5 17.5 -97.5 22.5 {name=RF dir=in}", "B 5 -102.5 17.5 -97.5 {name=RF dir=in}", "garbled pin line"),
    ("B 5 -102.5 17.5 -97.5 22.5 {name=RF dir=in}", "B 5 -102.5 17.5 -97.5 22.5 {name=RF}",
     "without a name or dir"),
    ("B 5 -102.5 17.5 -97.5 22.5 {name=RF dir=in}", "B 5 -102.5 17.5 -97.5 22.5 {name=RF dir=input}",
     "without a name or dir"),
    ("name=RF dir=in", "name=CLK dir=in", "more than one pin named CLK"),
    ("name=D[7:0]", "name=D[7:]", "garbled pin name"),
])
def test_garbled_symbol_raises(tmp_path, old, new, match):
    with pytest.raises(ViewError, match=match):
        symbol_pins(planted(tmp_path, SYMBOL, old, new))


def test_symbol_without_pins_raises(tmp_path):
    text = "".join(line + "\n" for line in SYMBOL.read_text().splitlines() if not line.startswith("B 5 "))
    (tmp_path / "empty.sym").write_text(text)
    with pytest.raises(ViewError, match="no pins"):
        symbol_pins(tmp_path / "empty.sym")


@pytest.mark.parametrize("old, new, match", [
    ("{name=p2 lab=RF}", "{name=p2}", "without a label"),
    ("{name=p2 lab=RF}", "{name=p2 lab=CLK}", "more than one pin named CLK"),
])
def test_garbled_schematic_raises(tmp_path, old, new, match):
    with pytest.raises(ViewError, match=match):
        schematic_pins(planted(tmp_path, SCHEMATIC, old, new))


def test_schematic_without_pins_raises(tmp_path):
    (tmp_path / "empty.sch").write_text("v {xschem version=3.4.8RC file_version=1.2}\n"
                                        "C {lab_pin.sym} 0 0 0 0 {name=l1 lab=CLK}\n")
    with pytest.raises(ViewError, match="no pins"):
        schematic_pins(tmp_path / "empty.sch")


def test_netlist_without_the_subcircuit_raises(tmp_path):
    with pytest.raises(ViewError, match="no subcircuit ampdac"):
        netlist_ports(planted(tmp_path, NETLIST, ".subckt ampdac ", ".subckt ampdac2 "), "ampdac")


def test_gds_without_the_cell_raises(tmp_path):
    with pytest.raises(ViewError, match="no cell ampdac_top"):
        layout_pins(tiny_gds(tmp_path, BITS), "ampdac_top")


@pytest.mark.parametrize("reader", [symbol_pins, schematic_pins, lambda path: netlist_ports(path, "ampdac"),
                                    lambda path: layout_pins(path, "ampdac")],
                         ids=["symbol", "schematic", "netlist", "layout"])
def test_missing_view_raises(tmp_path, reader):
    with pytest.raises(ViewError, match="missing"):
        reader(tmp_path / "absent")


def test_main_fails_on_a_missing_view(tmp_path, capsys):
    assert main(["--gds", str(tmp_path / "absent.gds")]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "missing" in output.err


def test_main_prints_each_disagreement(tmp_path, capsys):
    gds = tiny_gds(tmp_path, [bit for bit in BITS if bit not in ("D[0]", "CLK")])
    assert main(["--gds", str(gds)]) == 1
    assert capsys.readouterr().out.splitlines() == ["CLK is in the symbol but not in the layout",
                                                    "D[0] is in the symbol but not in the layout"]


# bus names

@pytest.mark.parametrize("name, bits", [
    ("D[7:0]", [f"D[{k}]" for k in range(7, -1, -1)]),
    ("D[0:2]", ["D[0]", "D[1]", "D[2]"]),
    ("D[3:3]", ["D[3]"]),
    ("D[3]", ["D[3]"]),
    ("CLK", ["CLK"]),
])
def test_expand(name, bits):
    assert expand(name) == bits


@pytest.mark.parametrize("name", ["D[7:]", "D[:0]", "D[7:0", "D7:0]", "D[a:0]", "D[7:0]]", "D[-1:0]", "[7:0]", ""])
def test_expand_garbled_raises(name):
    with pytest.raises(ViewError, match="garbled"):
        expand(name)
