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


OURS = """* ours
.subckt cell A VSS
X0 a_1_2 A VSS__t1 VSS__t2 sg13_lv_nmos w=1u l=0.6u
X1 a_3_4 a_1_2 VSS__t1 VSS__t2 sg13_lv_nmos w=2u l=0.6u
R0 VSS__t1 VSS 0.5
C0 a_1_2 a_3_4 1.2f
C1 a_5_6 A 0.1f
.ends
"""
NAMED = """* signoff's
.subckt cell A VSS
X0 x1_mid A VSS VSS sg13_lv_nmos w=1u l=0.6u pre_layout=0
X1 Y x1_mid VSS VSS sg13_lv_nmos w=2u l=0.6u pre_layout=0
.ends
"""


def test_rename_takes_the_named_netlists_nets_device_by_device():
    out = pex.rename(OURS, NAMED)
    assert "X0 x1_mid A VSS__t1 VSS__t2 sg13_lv_nmos w=1u l=0.6u" in out
    assert "X1 Y x1_mid VSS__t1 VSS__t2 sg13_lv_nmos w=2u l=0.6u" in out
    assert "C0 x1_mid Y 1.2f" in out and "R0 VSS__t1 VSS 0.5" in out
    assert "C1 a_5_6 A 0.1f" in out


@pytest.mark.parametrize("named, message", [
    (NAMED.replace("X1 Y x1_mid VSS VSS sg13_lv_nmos w=2u l=0.6u pre_layout=0\n", ""), "devices"),
    (NAMED.replace("w=2u", "w=3u"), "device 1"),
    (NAMED.replace("X1 Y x1_mid", "X1 x1_mid x1_mid"), "both be named"),
    (NAMED.replace("X1 Y x1_mid", "X1 Y other"), "named both"),
    (NAMED.replace("X0 x1_mid A VSS VSS", "X0 x1_mid A net9 VSS"), "VSS__t1 here is net9"),
    (NAMED.replace("X1 Y x1_mid", "X1 VSS x1_mid"), "a_3_4 here is VSS"),
    (NAMED.replace("X1 Y x1_mid", "X1 x1_mid x1_mid").replace("X0 x1_mid A", "X0 Q A"), "named both"),
    (NAMED.replace("X1 Y x1_mid", "X1 a_5_6 x1_mid"), "touches no device"),
])
def test_rename_refuses_another_layout(named, message):
    with pytest.raises(pex.ExtractionError, match=message):
        pex.rename(OURS, named)


def test_rename_may_swap_two_names():
    named = NAMED.replace("x1_mid", "a_3_4").replace("X1 Y", "X1 a_1_2")
    out = pex.rename(OURS, named)
    assert "X0 a_3_4 A VSS__t1" in out and "X1 a_1_2 a_3_4 VSS__t1" in out


def test_floating_nets_are_tied_as_in_signoffs_netlist(tmp_path):
    raw = RAW.replace("C0 A B 1.2f **FLOATING", "C0 A B 1.2f **FLOATING\nC1 loose# A 0.3f")
    out = pex.rewrite(write(tmp_path, raw), "cell", ["A", "B", "VSS"], "* title")
    assert "Rfloat0 loose 0 1e15" in out.splitlines()
    assert sum(line.startswith("Rfloat") for line in out.splitlines()) == 1
