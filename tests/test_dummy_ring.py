"""Tests of the dummy ring check on small synthetic matrices."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from larvix.checks import dummy_ring
from larvix.layout.pcells import LAYERS

ROOT = Path(__file__).resolve().parents[1]
N = 4
FRAME = (3.3, 3.0)


def um(x):
    return round(x / 0.001)


def rect(ly, cell, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*LAYERS[layer])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def device(ly, name, activ_top=1.6):
    """A cell holding one transistor-like device, so the check has to look into children."""
    cell = ly.create_cell(name)
    rect(ly, cell, "Activ", 0.5, 0.6, 2.5, activ_top)
    rect(ly, cell, "GatPoly", 1.2, 0.3, 1.5, activ_top + 0.3)
    return cell


def frame_cell(ly, name, dev, width, height):
    """A unit or dummy: the device and two Metal1 rails that span the frame."""
    cell = ly.create_cell(name)
    cell.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    rect(ly, cell, "Metal1", 0, 0, width, 0.2)
    rect(ly, cell, "Metal1", 0, height - 0.2, width, height)
    return cell


def place(top, cell, row, column, pitch, shift=(0.0, 0.0)):
    """One instance at a grid place, flipped by the parity of row and column."""
    width, height = pitch
    x, y = column * width + shift[0], row * height + shift[1]
    flip = {(0, 0): (db.Trans.R0, 0, 0), (0, 1): (db.Trans.M90, width, 0),
            (1, 0): (db.Trans.M0, 0, height), (1, 1): (db.Trans.R180, width, height)}
    rotation, dx, dy = flip[row % 2, column % 2]
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, db.Vector(um(x + dx), um(y + dy)))))


def write_matrix(path, pitch=FRAME, skip=(), odd=(), shift=None):
    """An N x N matrix with its ring; skip leaves ring places empty, odd gets a taller dummy."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ampdac_array")
    unit = frame_cell(ly, "ampdac_unit", device(ly, "nmos"), *pitch)
    dummy = frame_cell(ly, "ampdac_dummy", device(ly, "nmos_dummy"), *pitch)
    wide = frame_cell(ly, "ampdac_dummy", device(ly, "nmos_wide", activ_top=1.8), *pitch)
    for row in range(-1, N + 1):
        for column in range(-1, N + 1):
            if (row, column) in skip:
                continue
            ring = not (0 <= row < N and 0 <= column < N)
            cell = wide if (row, column) in odd else dummy if ring else unit
            offset = shift[1] if shift and shift[0] == (row, column) else (0.0, 0.0)
            place(top, cell, row, column, pitch, offset)
    rect(ly, top, "Metal3", -1, -1, 20, -0.5)
    ly.write(str(path))
    return path


def run(*argv):
    return dummy_ring.main([str(a) for a in argv])


@pytest.mark.parametrize("pitch", [FRAME, (2.5, 4.0)])
def test_clean_matrix_passes(tmp_path, capsys, pitch):
    gds = write_matrix(tmp_path / "clean.gds", pitch=pitch)
    assert run(gds) == 0
    out = capsys.readouterr().out
    assert f"pitch {pitch[0]:.3f} x {pitch[1]:.3f} um" in out
    assert "dummies: pass: 16 active cells, 20 dummies, all 12 edge cells guarded" in out
    assert "dummy ring" not in out


def test_cli_passes_clean_matrix(tmp_path):
    gds = write_matrix(tmp_path / "clean.gds")
    done = subprocess.run([sys.executable, "-m", "larvix.checks.dummy_ring", str(gds)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "dummies: pass" in done.stdout


def test_small_offset_is_still_on_grid(tmp_path, capsys):
    gds = write_matrix(tmp_path / "nudged.gds", shift=((-1, 2), (0.2, -0.15)))
    assert run(gds) == 0


def test_missing_bottom_side_fails(tmp_path, capsys):
    gds = write_matrix(tmp_path / "bottom.gds", skip={(-1, c) for c in range(-1, N + 1)})
    assert run(gds) == 1
    out = capsys.readouterr().out
    assert ("dummy ring: FAIL: 4 active cells on the bottom edge have no dummy beside them, "
            "first at grid (0, 0)") in out
    assert "2 active cells" not in out
    assert "at the bottom-left corner has no dummy" in out
    assert "pass" not in out


def test_missing_corner_dummy_fails(tmp_path, capsys):
    gds = write_matrix(tmp_path / "corner.gds", skip={(N, N)})
    assert run(gds) == 1
    out = capsys.readouterr().out
    assert ("dummy ring: FAIL: 1 active cell at the top-right corner has no dummy beside it, "
            "first at grid (3, 3)") in out
    assert out.count("FAIL") == 1


def test_dummy_of_other_width_fails(tmp_path, capsys):
    gds = write_matrix(tmp_path / "wide.gds", odd={(2, -1)})
    assert run(gds) == 1
    out = capsys.readouterr().out
    assert ("dummy ring: FAIL: 3 active cells on the left edge have a dummy of other device "
            "geometry (Activ/GatPoly) beside them, first at grid (1, 0)") in out


def test_missing_gds_cannot_run(tmp_path, capsys):
    assert run(tmp_path / "none.gds") == 2
    assert "dummy ring: FAIL: cannot run: no GDS file" in capsys.readouterr().out


def test_garbage_gds_cannot_run(tmp_path, capsys):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    assert run(gds) == 2
    assert "dummy ring: FAIL: cannot run: cannot read" in capsys.readouterr().out


def test_wrong_top_cell_cannot_run(tmp_path, capsys):
    gds = write_matrix(tmp_path / "clean.gds")
    assert run(gds, "--top", "ampdac_top") == 2
    assert "no top cell ampdac_top" in capsys.readouterr().out


def test_no_active_instances_cannot_run(tmp_path, capsys):
    gds = write_matrix(tmp_path / "clean.gds")
    assert run(gds, "--active", "ampdac_cell") == 2
    assert "has no instance of ampdac_cell" in capsys.readouterr().out


@pytest.mark.parametrize("shift, words", [
    (((1, 1), (0.6, 0.0)), "off the grid by"),
    (((-1, 1), (3.3, 3.0)), "two instances on grid place (0, 2)"),
])
def test_inconsistent_grid_cannot_run(tmp_path, capsys, shift, words):
    gds = write_matrix(tmp_path / "offgrid.gds", shift=shift)
    assert run(gds) == 2
    out = capsys.readouterr().out
    assert "dummy ring: FAIL: cannot run" in out and words in out


SIDE_CASES = {
    "bottom edge": ({(-1, c) for c in range(N)}, "4 active cells on the bottom edge", (0, 0)),
    "top edge": ({(N, c) for c in range(N)}, "4 active cells on the top edge", (3, 0)),
    "left edge": ({(r, -1) for r in range(N)}, "4 active cells on the left edge", (0, 0)),
    "right edge": ({(r, N) for r in range(N)}, "4 active cells on the right edge", (0, 3)),
    "bottom-left corner": ({(-1, -1)}, "1 active cell at the bottom-left corner", (0, 0)),
    "bottom-right corner": ({(-1, N)}, "1 active cell at the bottom-right corner", (0, 3)),
    "top-left corner": ({(N, -1)}, "1 active cell at the top-left corner", (3, 0)),
}


@pytest.mark.parametrize("where", SIDE_CASES)
def test_message_names_the_side_of_the_missing_dummies(tmp_path, capsys, where):
    skip, words, first = SIDE_CASES[where]
    assert run(write_matrix(tmp_path / "side.gds", skip=skip)) == 1
    out = capsys.readouterr().out
    assert f"dummy ring: FAIL: {words}" in out and f"first at grid {first}" in out
    assert out.count("FAIL") == 1


def centres(path):
    ly = dummy_ring.read_layout(path)
    kinds = {index: "active" for index in dummy_ring.cells_named(ly, "ampdac_unit")}
    kinds.update({index: "dummy" for index in dummy_ring.cells_named(ly, "ampdac_dummy")})
    found = dummy_ring.placements(ly, ly.cell("ampdac_array"), kinds)
    return [p.x for p in found], [p.y for p in found]


# The spread only tells scatter within one grid line (at most OFF_GRID of the pitch, else
# the check fails) from the step between lines, so every spread from 0.15 to 0.85 of the
# pitch gives the same fit. The check's half cell height lies inside that range, and so
# would a quarter or three quarters of it: those changes cannot be seen.
@pytest.mark.parametrize("fraction", [0.15, 0.25, 0.5, 0.75, 0.85])
def test_pitch_fit_does_not_depend_on_the_spread_within_its_range(tmp_path, fraction):
    xs, ys = centres(write_matrix(tmp_path / "nudged.gds", shift=((2, 1), (0.25, -0.25))))
    for values, pitch in ((xs, FRAME[0]), (ys, FRAME[1])):
        reference = dummy_ring.fit_axis(values, pitch / 2, "x")
        assert dummy_ring.fit_axis(values, fraction * pitch, "x") == pytest.approx(reference, abs=1e-12)
        assert reference[0] == pytest.approx(pitch, abs=0.01)


def test_pitch_fit_fails_at_a_spread_of_the_pitch(tmp_path):
    _, ys = centres(write_matrix(tmp_path / "clean.gds"))
    with pytest.raises(dummy_ring.CheckError, match="cannot infer the y pitch"):
        dummy_ring.fit_axis(ys, FRAME[1], "y")
