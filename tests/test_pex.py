"""Tests of the core's own extraction (larvix.layout.pex) on small netlists."""
import klayout.db as db
import pytest

from larvix.layout import pex

RAW = """* SPICE3 file created from cell.ext - technology: ihp-sg13g2

.subckt cell B A
+ VSS
X0 a_1_2# A.t0 VSS.t1 VSS.t2 sg13_lv_nmos w=1u l=0.6u
R0 VSS.t1 VSS 0.5
C0 A B 1.2f **FLOATING
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cell.rc.spice"
    path.write_text(text)
    return path


def test_ports_in_schematic_order_and_pieces_renamed(tmp_path):
    out = pex.rewrite(write(tmp_path, RAW), "cell", ["A", "B", "VSS"], "* title")
    lines = out.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == ".subckt cell A B VSS"
    assert "X0 a_1_2 A__t0 VSS__t1 VSS__t2 sg13_lv_nmos w=1u l=0.6u" in lines
    assert "R0 VSS__t1 VSS 0.5" in lines
    assert "C0 A B 1.2f" in lines and "FLOATING" not in out


def test_other_ports_fail(tmp_path):
    with pytest.raises(pex.ExtractionError, match="not the schematic"):
        pex.rewrite(write(tmp_path, RAW), "cell", ["A", "B", "VDD"], "* title")


def test_unknown_line_fails(tmp_path):
    with pytest.raises(pex.ExtractionError, match="unexpected"):
        pex.rewrite(write(tmp_path, RAW.replace("R0", "L0")), "cell", ["A", "B", "VSS"], "* title")


def test_no_resistor_fails(tmp_path):
    with pytest.raises(pex.ExtractionError, match="no resistor"):
        pex.rewrite(write(tmp_path, RAW.replace("R0 VSS.t1 VSS 0.5\n", "")), "cell", ["A", "B", "VSS"], "* t")


def test_schematic_ports(tmp_path):
    path = tmp_path / "s.spice"
    path.write_text("** x\n.subckt other Q\n.ends\n.subckt cell OUT RF\n+ VSS\nx1 OUT RF VSS u\n.ends\n")
    assert pex.schematic_ports(path, "cell") == ["OUT", "RF", "VSS"]
    with pytest.raises(pex.ExtractionError, match="no .subckt"):
        pex.schematic_ports(path, "missing")


def test_flatten_keeps_only_top_labels_and_no_pins(tmp_path):
    ly = db.Layout()
    child, top = ly.create_cell("child"), ly.create_cell("top")
    text, pin, metal = ly.layer(8, 25), ly.layer(8, 2), ly.layer(8, 0)
    child.shapes(text).insert(db.Text("SW", db.Trans()))
    top.shapes(text).insert(db.Text("OUT", db.Trans()))
    for cell in (child, top):
        cell.shapes(pin).insert(db.Box(0, 0, 100, 100))
        cell.shapes(metal).insert(db.Box(0, 0, 100, 100))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(100, 0))))
    ly.write(str(tmp_path / "in.gds"))
    pex.flatten(tmp_path / "in.gds", "top", tmp_path / "flat.gds")
    flat = db.Layout()
    flat.read(str(tmp_path / "flat.gds"))
    found = [s.text.string for s in flat.cell("top").shapes(flat.layer(8, 25)).each()]
    assert found == ["OUT"]
    assert flat.cell("top").shapes(flat.layer(8, 2)).is_empty()
    assert flat.cell("top").shapes(flat.layer(8, 0)).size() == 2


def test_missing_cell_fails(tmp_path):
    ly = db.Layout()
    ly.create_cell("top")
    ly.write(str(tmp_path / "in.gds"))
    with pytest.raises(pex.ExtractionError, match="no cell"):
        pex.flatten(tmp_path / "in.gds", "ampdac_core", tmp_path / "flat.gds")
