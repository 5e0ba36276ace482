"""Tests of the unit-cell layout generator (larvix.layout.unit)."""
import os
import subprocess
import sys

import klayout.db as db
import pytest

from larvix import sizing
from larvix.layout import pcells, unit


@pytest.fixture(scope="module")
def drawn():
    ly = pcells.new_layout()
    sizes = sizing.read_unit()
    top, cw, ch, ports = unit.draw_unit(ly, *sizes)
    return ly, top, cw, ch, ports, sizes


def region(ly, cell, layer):
    return db.Region(cell.begin_shapes_rec(ly.layer(*pcells.LAYERS[layer]))).merged()


def test_two_single_devices_and_a_tie(drawn):
    ly, top, *_ , sizes = drawn
    kids = [ly.cell(i.cell_index) for i in top.each_inst()]
    mos = [k for k in kids if k.pcell_declaration() and k.pcell_declaration().name() == "nmos"]
    tie = [k for k in kids if k.pcell_declaration() and k.pcell_declaration().name() == "ptap1"]
    assert len(mos) == 2 and len(tie) == 1
    got = sorted((p["w"], p["l"], p["m"], p["ng"]) for p in (k.pcell_parameters_by_name() for k in mos))
    cs_w, cs_l, sw_w, sw_l = sizes
    assert got == sorted([(f"{cs_w}u", f"{cs_l}u", "1", "1"), (f"{sw_w}u", f"{sw_l}u", "1", "1")])


def test_ports_are_labelled_on_metal_in_the_top_cell(drawn):
    ly, top, *_ = drawn
    found = {}
    for layer, (ln, dt) in pcells.TEXT.items():
        for s in top.shapes(ly.layer(ln, dt)).each():
            found[s.text.string] = layer
    assert found == {"OUT": "Metal2", "SW": "Metal3", "RF": "Metal2", "VSS": "Metal5"}


def test_shared_edges_for_tiling(drawn):
    ly, top, cw, ch, *_ = drawn
    m2 = region(ly, top, "Metal2")
    um = pcells.um
    # RF line, OUT line and OUT strap
    assert not (m2 & db.Region(pcells.box(0, 0, cw, 0.2))).is_empty()
    assert (db.Region(pcells.box(0, 0, cw, unit.RF_HALF)) - m2).is_empty()
    assert (db.Region(pcells.box(0, ch - unit.OUT_HALF, cw, ch)) - m2).is_empty()
    assert any(p.bbox().right == um(cw) and p.bbox().height() > um(1.0) for p in m2.each())
    # VSS pads at the left edge
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        assert any(p.bbox().left == 0 for p in region(ly, top, layer).each()), layer


@pytest.mark.parametrize("c,r", [(0, 0), (1, 0), (0, 1), (1, 1), (2, 3), (3, 2)])
def test_flip_keeps_each_tile_in_its_slot(c, r):
    cw, ch = 3.3, 3.0
    t = unit.flip(c, r, cw, ch)
    frame = t * pcells.box(0, 0, cw, ch)
    assert frame == pcells.box(c * cw, r * ch, (c + 1) * cw, (r + 1) * ch)
    # VSS edge at the slot's left only in even columns, RF edge at its bottom only in even rows
    left = t * db.Point(0, pcells.um(1.0))
    bottom = t * db.Point(pcells.um(1.0), 0)
    assert (left.x == pcells.um(c * cw)) == (c % 2 == 0)
    assert (bottom.y == pcells.um(r * ch)) == (r % 2 == 0)


def test_off_grid_and_unequal_widths_fail():
    with pytest.raises(pcells.LayoutError, match="grid"):
        pcells.um(0.1234)
    with pytest.raises(pcells.LayoutError, match="equal"):
        unit.draw_unit(pcells.new_layout(), 1.0, 0.6, 2.0, 0.13)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pcells.LayoutError, match="PDK_ROOT"):
        pcells.load_pcells()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(pcells.LayoutError, match="missing kit folder"):
        pcells.load_pcells()


def test_picture_refuses_missing_or_garbled_input(tmp_path):
    from larvix.layout import picture
    with pytest.raises(pcells.LayoutError, match="missing layout"):
        picture.picture(tmp_path / "none.gds", tmp_path / "x.png")
    bad = tmp_path / "bad.png"
    bad.write_bytes(b"not a png at all")
    with pytest.raises(pcells.LayoutError, match="not a PNG"):
        picture.name_generator(bad, "x")
    with pytest.raises(pcells.LayoutError, match="missing picture"):
        picture.rescaled(tmp_path / "none.png", tmp_path / "x.png")
    with pytest.raises(pcells.LayoutError, match="cannot read picture"):
        picture.rescaled(bad, tmp_path / "x.png")


def test_rescaled_copy_keeps_the_aspect_and_names_its_source(tmp_path):
    from PIL import Image
    from larvix.layout import picture
    Image.new("RGB", (400, 100), (200, 0, 0)).save(tmp_path / "flow.png")
    picture.rescaled(tmp_path / "flow.png", tmp_path / "small.png", width=200)
    with Image.open(tmp_path / "small.png") as image:
        assert image.size == (200, 50)
    assert b"Software\0larvix.layout.picture (make pictures) from flow.png" in (tmp_path / "small.png").read_bytes()


def test_committed_pictures_name_their_generator():
    for name in ("ampdac_unit", "ampdac_unit_tile"):
        data = open(f"designs/ampdac/docs/{name}.png", "rb").read()
        assert b"Software\0larvix.layout.picture (make pictures) from " + name.encode() in data
    data = open("designs/ampdac/docs/ampdac_logic.png", "rb").read()
    assert b"Software\0larvix.layout.picture (make pictures) from final_all.webp.png" in data


def test_pcells_load_beside_a_stale_module_file(tmp_path):
    # A folder where the kit writes its module files stands for a second generator's file:
    # the kit's own path would fail, the private folder of load_pcells does not.
    (tmp_path / "ptap1_code_pre.py").mkdir()
    env = os.environ | {"TMPDIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-c", "from larvix.layout import pcells; pcells.new_layout()"],
                          env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["ptap1_code_pre.py"]
