"""Tests of the settle bench's picture and table (larvix.settleplot)."""
import pytest

from larvix import settleplot, settling
from tests.test_settling import HOLD, ZOH_STEP, stairs, write

CYCLES = ZOH_STEP + [HOLD, (1, (0, 1.0), (128, 2.0)), HOLD]


def runs(tmp_path, names=("ff", "tt")):
    for name in names:
        (tmp_path / name).mkdir()
        write(tmp_path / name, stairs(CYCLES))
    return settleplot.collect(tmp_path)


def test_table_gives_each_run_its_figures(tmp_path):
    table = settleplot.table(runs(tmp_path)).splitlines()
    assert table[0].startswith("| run | settle_ns |")
    assert [row.split("|")[1].strip() for row in table[2:]] == ["ff", "tt"]
    worst = float(table[2].split("|")[2])
    assert worst == pytest.approx(2.0, abs=0.02)


def test_picture_is_written(tmp_path):
    found = runs(tmp_path)
    png = tmp_path / "settle.png"
    settleplot.draw(found, png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_lsb_is_the_span_of_the_targets_over_255(tmp_path):
    time, current, clk, interp = next(iter(runs(tmp_path, ("tt",)).values()))
    edges, _ = settling.measure(time, current, clk, interp)
    zero, lsb = settleplot.scale(edges)
    assert lsb == pytest.approx(20e-6, rel=1e-3)
    assert zero == pytest.approx(1e-6, rel=1e-3)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(settling.SettlingError, match="no run"):
        settleplot.collect(tmp_path)
    assert settleplot.main([str(tmp_path), "--png", str(tmp_path / "x.png")]) == 1


def test_run_without_its_trace_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(settling.SettlingError, match="missing"):
        settleplot.collect(tmp_path)
