"""Tests of the core layout generator (larvix.layout.core)."""
import klayout.db as db
import pytest

from larvix import schematic, sizing
from larvix.layout import array, core, pcells


@pytest.fixture(scope="module")
def drawn():
    ly = pcells.new_layout()
    matrix = array.draw_matrix(ly, sizing.read_unit(), name="ampdac_core_matrix")
    return ly, core.draw_core(ly, matrix), matrix


def centre(ly, top):
    """x of the mirror line: half the x of matrix B's instance."""
    return max(inst.trans.disp.x for inst in top.each_inst()) * pcells.DBU / 2


def labels(ly, cell):
    found = {}
    for layer, spec in pcells.TEXT.items():
        for shape in cell.shapes(ly.layer(*spec)).each():
            found[shape.text.string] = (layer, shape.text.trans.disp.x * pcells.DBU, shape.text.trans.disp.y * pcells.DBU)
    return found


def test_every_port_labelled_once_in_the_top_cell(drawn):
    ly, top, matrix = drawn
    assert sorted(labels(ly, top)) == sorted(schematic.CORE_PORTS)
    assert labels(ly, matrix) == {}


def test_bank_b_mirrors_bank_a(drawn):
    ly, top, _ = drawn
    found = labels(ly, top)
    for net in schematic.CONTROLS:
        layer_a, xa, ya = found[schematic.core_port("A", net)]
        layer_b, xb, yb = found[schematic.core_port("B", net)]
        assert (layer_a, ya) == (layer_b, yb)
        assert xa + xb == pytest.approx(2 * centre(ly, top))


def test_two_matrices_mirrored_about_the_centre(drawn):
    ly, top, matrix = drawn
    places = sorted((inst.trans.is_mirror(), inst.trans.disp.x * pcells.DBU) for inst in top.each_inst())
    assert places == [(False, 0.0), (True, 2 * centre(ly, top))]
    assert places[1][1] > matrix.dbbox().right * 1.9


def test_core_port_names():
    assert schematic.core_port("A", "B0") == "A_B[0]"
    assert schematic.core_port("B", "T15") == "B_T[15]"
    assert len(schematic.CORE_PORTS) == 41
