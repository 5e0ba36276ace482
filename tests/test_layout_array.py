"""Tests of the matrix layout generator (larvix.layout.array)."""
import klayout.db as db
import pytest

from larvix import placement, sizing
from larvix.checks import dummy_ring, shields
from larvix.layout import array, pcells, unit


def draw(tmp_path, name, **options):
    ly = pcells.new_layout()
    sizes = sizing.read_unit()
    cell, cw, ch, ports = unit.draw_unit(ly, *sizes)
    dummy, *_ = unit.draw_unit(ly, *sizes, name="ampdac_dummy", dummy=True)
    m = options.pop("m", None) or placement.build_map()
    top = array.draw_array(ly, cell, dummy, cw, ch, ports, m, **options)
    path = tmp_path / f"{name}.gds"
    top.write(str(path))
    return ly, top, path, m, (cw, ch)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("array"), "ampdac_array")


def test_cells_follow_the_map(drawn):
    ly, top, _, m, (cw, ch) = drawn
    placed = {}
    for inst in top.each_inst():
        box = inst.dbbox()
        place = (int(box.center().y // ch) - 1, int(box.center().x // cw) - 1)
        placed[place] = ly.cell(inst.cell_index).name
    assert len(placed) == 18 * 18
    for place, who in m.owner.items():
        assert placed[place] == ("ampdac_dummy" if who == "dummy" else "ampdac_unit"), place


def test_dummy_has_the_units_devices_and_no_ports():
    ly = pcells.new_layout()
    sizes = sizing.read_unit()
    cell, cw, *_ = unit.draw_unit(ly, *sizes)
    dummy, *_ = unit.draw_unit(ly, *sizes, name="ampdac_dummy", dummy=True)
    for layer in ("Activ", "GatPoly", "Cont"):
        a = db.Region(cell.begin_shapes_rec(ly.layer(*pcells.LAYERS[layer])))
        b = db.Region(dummy.begin_shapes_rec(ly.layer(*pcells.LAYERS[layer])))
        assert (a ^ b).is_empty(), layer
    texts = [s for ln in pcells.TEXT.values() for s in dummy.shapes(ly.layer(*ln)).each()]
    assert texts == []
    rf = db.Region(dummy.shapes(ly.layer(*pcells.LAYERS["Metal2"]))).merged()
    assert min(cw * 1000 - p.bbox().right for p in rf.each() if p.bbox().bottom == 0) == pcells.um(unit.DUMMY_GAP)


def test_ports_are_labelled(drawn):
    ly, top, *_ = drawn
    found = {}
    for layer, (ln, dt) in pcells.TEXT.items():
        for s in top.shapes(ly.layer(ln, dt)).each():
            found[s.text.string] = layer
    want = {"OUT": "Metal3", "RF": "Metal4", "VSS": "TopMetal2"}
    want.update({name: "Metal3" for name in array.channel_nets()})
    assert found == want


def test_clean_matrix_passes_its_checks(drawn):
    _, _, path, *_ = drawn
    assert dummy_ring.main([str(path)]) == 0
    assert shields.main([str(path)]) == 0


def test_matrix_without_shields_has_unshielded_crossings(tmp_path, capsys):
    _, _, path, *_ = draw(tmp_path, "noshield", shields=False)
    assert shields.main([str(path)]) == 1
    assert "unshielded crossings" in capsys.readouterr().out


def test_vss_stripes_stay_under_the_slit_limit():
    assert array.stripes_between(0.0, 50.0, [25.0], 2.0) == [(0.0, 24.0), (26.0, 50.0)]
    with pytest.raises(pcells.LayoutError, match="wider than 30"):
        array.stripes_between(0.0, 64.0, [32.0], 2.0)


def test_a_segment_cell_off_its_diagonal_is_refused(tmp_path):
    m = placement.build_map()
    # two cells of T1 and T2 swapped: each now starts a staircase inside the matrix
    a = next(cell for cell, who in sorted(m.owner.items()) if who == "T1" and 2 < cell[0] < 12 and 2 < cell[1] < 12)
    b = next(cell for cell, who in sorted(m.owner.items()) if who == "T2" and 2 < cell[0] < 12 and 2 < cell[1] < 12)
    m.owner[a], m.owner[b] = "T2", "T1"
    with pytest.raises(pcells.LayoutError, match="starts a diagonal inside"):
        draw(tmp_path, "broken", m=m)


def test_sw_tie_needs_the_vss_pad_at_the_sw_height():
    ports = {"SW": ("Metal3", (1.6, 1.95, 1.9, 2.43)), "VSS": ("Metal5", (0.0, 0.60, 0.8, 2.46))}
    assert unit.sw_tie(ports) == pcells.box(0.0, 1.95, 1.9, 2.43)
    short = dict(ports, VSS=("Metal5", (0.0, 0.94, 0.8, 1.56)))
    with pytest.raises(pcells.LayoutError, match="does not reach"):
        unit.sw_tie(short)
