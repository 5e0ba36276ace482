"""Tests of the block layout generator (larvix.layout.block), on the built core and logic."""
from pathlib import Path

import klayout.db as db
import pytest

from larvix.layout import block, pcells

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "build/gds/ampdac_core.gds"


@pytest.fixture(scope="module")
def drawn():
    for path in (CORE, block.LOGIC_GDS):
        if not path.is_file():
            pytest.fail(f"missing {path}: run `make layout logic`")
    ly = pcells.new_layout()
    core = block.copy_cell(ly, CORE, "ampdac_core")
    logic = block.copy_cell(ly, block.LOGIC_GDS, "ampdac_logic")
    return ly, block.draw_block(ly, core, logic), core, logic


def texts(ly, cell):
    found = []
    for spec in pcells.TEXT.values():
        found += [s.text.string for s in cell.shapes(ly.layer(*spec)).each()]
    return found


def strap_boxes(ly, top):
    """Metal2 straps of the top cell, in um, sorted by x."""
    region = db.Region(top.shapes(ly.layer(*pcells.LAYERS["Metal2"])))
    return sorted((b.left * pcells.DBU, b.bottom * pcells.DBU, b.right * pcells.DBU, b.top * pcells.DBU)
                  for b in (p.bbox() for p in region.each()))


def test_every_block_port_labelled_once_and_no_subcell_label(drawn):
    ly, top, core, logic = drawn
    assert sorted(texts(ly, top)) == sorted(block.DAC_PORTS)
    for cell in (core, logic):
        for index in [cell.cell_index()] + list(cell.called_cells()):
            assert texts(ly, ly.cell(index)) == []


def test_straps_of_the_two_banks_are_equal_and_mirrored(drawn):
    ly, top, _, _ = drawn
    straps = strap_boxes(ly, top)
    assert len(straps) == 38
    centre = (straps[0][0] + straps[-1][2]) / 2
    for a, b in zip(straps[:19], reversed(straps[19:])):
        assert a[3] - a[1] == pytest.approx(b[3] - b[1])
        assert a[1] == pytest.approx(b[1]) and a[3] == pytest.approx(b[3])
        assert a[0] + b[2] == pytest.approx(2 * centre)


def test_each_strap_lands_on_its_own_track(drawn):
    ly, top, core, _ = drawn
    core_layout, logic_layout = db.Layout(), db.Layout()
    core_layout.read(str(CORE))
    logic_layout.read(str(block.LOGIC_GDS))
    ports = block.ports_of(core_layout, core_layout.cell("ampdac_core"))
    logic_ports = block.ports_of(logic_layout, logic_layout.cell("ampdac_logic"))
    metal3 = db.Region(core.begin_shapes_rec(ly.layer(*pcells.LAYERS["Metal3"])))
    vias = db.Region(top.shapes(ly.layer(*pcells.LAYERS["Via2"])))
    assert vias.count() == 38
    shift = [inst.trans.disp for inst in top.each_inst() if ly.cell(inst.cell_index).name == "ampdac_logic"][0]
    for source, target in block.control_lines().items():
        x1, _, x2, _ = logic_ports[source][1]
        x = (x1 + x2) / 2 + shift.x * pcells.DBU
        _, (_, y1, _, y2) = ports[target]
        y = (y1 + y2) / 2
        hits = [p.bbox() for p in vias.each() if p.bbox().contains(db.Point(round(x / pcells.DBU), round(y / pcells.DBU)))]
        assert len(hits) == 1, f"no via of {source} on the track of {target}"
        assert (db.Region(hits[0]) - metal3).is_empty()


def test_logic_lies_under_the_core_within_its_width(drawn):
    ly, top, _, _ = drawn
    places = {ly.cell(inst.cell_index).name: inst.dbbox() for inst in top.each_inst()}
    assert places["ampdac_logic"].top < places["ampdac_core"].bottom
    assert places["ampdac_logic"].left >= places["ampdac_core"].left
    assert places["ampdac_logic"].right <= places["ampdac_core"].right


def test_missing_layout_fails(tmp_path):
    ly = pcells.new_layout()
    with pytest.raises(pcells.LayoutError, match="missing layout"):
        block.copy_cell(ly, tmp_path / "none.gds", "ampdac_core")


def test_control_lines_are_the_identity():
    lines = block.control_lines()
    assert len(lines) == 38
    assert all(source == target for source, target in lines.items())
