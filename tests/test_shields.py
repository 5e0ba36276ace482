"""Tests of the shield check on tiny synthetic crossings."""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from larvix.checks import shields
from larvix.layout.pcells import LAYERS, TEXT

ROOT = Path(__file__).resolve().parents[1]


def um(x):
    return round(x / 0.001)


def rect(ly, cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*LAYERS[layer])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def text(ly, cell, layer, name, x, y):
    cell.shapes(ly.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(db.Vector(um(x), um(y)))))


def write_layout(path, rf="Metal2", control="Metal4", controls=(("T1", 10.0),), plates=(10.0,),
                 rf_label="RF", plate_top=13.0):
    """An RF line along x (in a child cell), vertical control lines at the given x, Metal3 plates.

    Each control line is labelled on a Metal5 pad joined to it through the via stack above it.
    The plates reach the VSS strap at y = 12 um unless plate_top is lower.
    """
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ampdac_array")
    line = ly.create_cell("rf_line")
    rect(ly, line, rf, 0, 4, 30, 5)
    top.insert(db.CellInstArray(line.cell_index(), db.Trans()))
    text(ly, top, rf, rf_label, 1, 4.5)

    order = shields.METALS
    for name, x in controls:
        rect(ly, top, control, x - 0.5, 0, x + 0.5, 10)
        for k in range(order.index(control), order.index("Metal5")):
            via = shields.STACK[2 * k + 1]
            rect(ly, top, via, x - 0.2, 0.3, x + 0.2, 0.7)
            rect(ly, top, order[k + 1], x - 0.5, 0, x + 0.5, 1)
        text(ly, top, "Metal5", name, x, 0.5)

    rect(ly, top, "Metal3", 0, 12, 30, 13)
    text(ly, top, "Metal3", "VSS", 1, 12.5)
    for x in plates:
        rect(ly, top, "Metal3", x - 2, 2, x + 2, plate_top)
    ly.write(str(path))
    return path


def run(*argv):
    return shields.main([str(a) for a in argv])


def test_plate_between_shields_the_crossing(tmp_path, capsys):
    gds = write_layout(tmp_path / "shielded.gds")
    assert run(gds) == 0
    out = capsys.readouterr().out
    assert ("shields: pass: 0 unshielded crossings of control over RF, 1 of 1 crossings shielded by "
            "VSS, 1 control nets") in out


def test_crossing_without_plate_is_counted_once(tmp_path, capsys):
    gds = write_layout(tmp_path / "open.gds", plates=())
    assert run(gds) == 1
    out = capsys.readouterr().out
    assert "shields: FAIL: 1 unshielded crossings of control over RF, 0 of 1" in out
    assert "T1 on Metal4 over RF on Metal2 at (10.000, 4.500) um" in out


@pytest.mark.parametrize("shielded, open_x", [(10.0, 20.0), (20.0, 10.0)])
def test_one_of_two_crossings_shielded(tmp_path, capsys, shielded, open_x):
    gds = write_layout(tmp_path / "two.gds", controls=(("T1", 10.0), ("B2", 20.0)), plates=(shielded,))
    assert run(gds) == 1
    out = capsys.readouterr().out
    assert "shields: FAIL: 1 unshielded crossings of control over RF, 1 of 2 crossings" in out
    name = "T1" if open_x == 10.0 else "B2"
    assert f"{name} on Metal4 over RF on Metal2 at ({open_x:.3f}, 4.500) um" in out


def test_partial_plate_leaves_one_piece(tmp_path, capsys):
    gds = write_layout(tmp_path / "partial.gds", plates=(11.8,))
    assert run(gds) == 1
    out = capsys.readouterr().out
    assert "1 unshielded crossings of control over RF, 0 of 1" in out
    assert "T1 on Metal4 over RF on Metal2 at (9.650, 4.500) um" in out


def test_floating_plate_does_not_shield(tmp_path, capsys):
    gds = write_layout(tmp_path / "floating.gds", plate_top=7.0)
    assert run(gds) == 1
    assert "1 unshielded crossings" in capsys.readouterr().out


def test_control_under_rf_is_counted(tmp_path, capsys):
    gds = write_layout(tmp_path / "under.gds", rf="Metal4", control="Metal2", plates=())
    assert run(gds) == 1
    assert "T1 on Metal2 over RF on Metal4 at (10.000, 4.500) um" in capsys.readouterr().out


def test_control_under_rf_with_plate_passes(tmp_path, capsys):
    gds = write_layout(tmp_path / "under.gds", rf="Metal4", control="Metal2")
    assert run(gds) == 0


def test_adjacent_layers_cannot_be_shielded(tmp_path, capsys):
    gds = write_layout(tmp_path / "adjacent.gds", rf="Metal2", control="Metal3", plates=())
    assert run(gds) == 1
    assert "1 unshielded crossings" in capsys.readouterr().out


def test_same_layer_touch_is_no_crossing(tmp_path, capsys):
    gds = write_layout(tmp_path / "same.gds", rf="Metal4", control="Metal4", controls=(("T1", 30.7),),
                       plates=())
    assert run(gds) == 0
    assert "0 of 0 crossings" in capsys.readouterr().out


def test_cli_with_kit_map(tmp_path):
    gds = write_layout(tmp_path / "open.gds", plates=())
    kit_map = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
    done = subprocess.run([sys.executable, "-m", "larvix.checks.shields", str(gds), "--layer-map",
                           str(kit_map), "--control", "T1"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "shields: FAIL: 1 unshielded crossings" in done.stdout


def test_kit_map_matches_the_layers_we_draw():
    stack, labels = shields.read_layer_map(shields.kit_map())
    assert stack == {name: LAYERS[name] for name in shields.STACK}
    assert labels == {**{name: [layer] for name, layer in TEXT.items()}, "TopMetal2": [(134, 25)]}


def test_missing_layer_map_cannot_run(tmp_path, capsys):
    gds = write_layout(tmp_path / "shielded.gds")
    assert run(gds, "--layer-map", tmp_path / "none.map") == 2
    assert "shields: FAIL: cannot run: no layer map" in capsys.readouterr().out


@pytest.mark.parametrize("edit, words", [
    (lambda lines: [line for line in lines if not line.startswith("TopVia2")],
     "no NET or VIA line for TopVia2"),
    (lambda lines: lines + ["Metal9 NET"], "line 110 is not"),
])
def test_bad_layer_map_cannot_run(tmp_path, capsys, edit, words):
    gds = write_layout(tmp_path / "shielded.gds")
    bad = tmp_path / "bad.map"
    bad.write_text("\n".join(edit(shields.kit_map().read_text().splitlines())) + "\n")
    assert run(gds, "--layer-map", bad) == 2
    out = capsys.readouterr().out
    assert "shields: FAIL: cannot run" in out and words in out


def test_missing_rf_label_cannot_run(tmp_path, capsys):
    gds = write_layout(tmp_path / "nameless.gds", rf_label="RFX")
    assert run(gds) == 2
    assert "shields: FAIL: cannot run: no net labelled RF" in capsys.readouterr().out


def test_no_control_net_cannot_run(tmp_path, capsys):
    gds = write_layout(tmp_path / "shielded.gds")
    assert run(gds, "--control", "S*") == 2
    assert "no control net matches S*" in capsys.readouterr().out


def test_unreadable_gds_cannot_run(tmp_path, capsys):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(b"\x00\x06\x00\x02" + bytes(range(200)))
    assert run(gds) == 2
    assert "shields: FAIL: cannot run: cannot read" in capsys.readouterr().out
