"""Tests of the CI budget table (larvix.budget)."""
import os

import pytest

from larvix import budget

DC = "* deck\n.control\nsave vout#branch\ndc vcode 0 255 1\n.endc\n"
OP = "* deck\n.control\nop\n.endc\n"


def run(root, bench, point, deck, seconds, context=""):
    folder = root / context / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def test_points_of_a_sweep_and_an_op(tmp_path):
    (tmp_path / "a.sp").write_text(DC)
    (tmp_path / "b.sp").write_text(OP)
    assert budget.points_of(tmp_path / "a.sp") == 256
    assert budget.points_of(tmp_path / "b.sp") == 1


@pytest.mark.parametrize("sweep, points", [("dc vcode 10 20 1", 11), ("dc vcode 255 0 -1", 256),
                                           ("dc vcode -0.5 0.5 0.25", 5)])
def test_points_of_sweeps_off_zero_and_downwards(tmp_path, sweep, points):
    (tmp_path / "a.sp").write_text(f"* deck\n.control\n{sweep}\n.endc\n")
    assert budget.points_of(tmp_path / "a.sp") == points


@pytest.mark.parametrize("deck, cause", [("* deck\n.end\n", "no analysis"),
                                         ("* d\ntran 1n 10n\n", "no point count"),
                                         ("* d\ndc vcode 0 x 1\n", "unparsed")])
def test_decks_without_a_count_fail(tmp_path, deck, cause):
    (tmp_path / "a.sp").write_text(deck)
    with pytest.raises(budget.BudgetError, match=cause):
        budget.points_of(tmp_path / "a.sp")


def test_table_sums_runs_of_a_bench(tmp_path):
    run(tmp_path, "static", "tt", DC, 80)
    run(tmp_path, "static", "ss", DC, 70)
    run(tmp_path, "unit", "tt", OP, 1)
    run(tmp_path, "static", "tt", DC, 90, context="faults/halve")
    rows = budget.table(budget.runs(tmp_path))
    assert rows[("spec", "static")] == (2, 512, 150.0)
    assert rows[("spec", "unit")] == (1, 1, 1.0)
    assert rows[("faults/halve", "static")] == (1, 256, 90.0)


def test_just_past_the_hard_limit_fails(tmp_path, capsys):
    run(tmp_path, "static", "tt", DC, 120 * 60 + 6)
    assert budget.main([str(tmp_path)]) == 1
    assert "budget: FAIL" in capsys.readouterr().out


def test_just_under_the_hard_limit_passes_over_the_plan(tmp_path, capsys):
    run(tmp_path, "static", "tt", DC, 120 * 60 - 6)
    assert budget.main([str(tmp_path)]) == 0
    assert "over the plan" in capsys.readouterr().out


def test_no_runs_fail(tmp_path, capsys):
    assert budget.main([str(tmp_path)]) == 1
    assert "no simulation runs" in capsys.readouterr().out


def test_run_without_its_log_fails(tmp_path):
    run(tmp_path, "static", "tt", DC, 80)
    (tmp_path / "spec" / "static" / "tt" / "run.log").unlink()
    with pytest.raises(budget.BudgetError, match="without its deck or log"):
        budget.runs(tmp_path)


def test_other_command_logs_are_not_runs(tmp_path):
    run(tmp_path, "static", "tt", DC, 80)
    (tmp_path / "faults" / "halve").mkdir(parents=True)
    (tmp_path / "faults" / "halve" / "run.log.cmd").write_text("make layout\n")
    assert budget.table(budget.runs(tmp_path)) == {("spec", "static"): (1, 256, 80.0)}


def spice_run(root, batch, name, deck, seconds):
    folder = root / batch / name
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / "ngspice.log").write_text("done\n")
    os.utime(folder / "deck.sp", (2000.0, 2000.0))
    os.utime(folder / "ngspice.log", (2000.0 + seconds, 2000.0 + seconds))


def test_own_monte_carlo_runs_are_counted_by_batch(tmp_path):
    spice_run(tmp_path, "devices", "seed1", OP, 0.5)
    spice_run(tmp_path, "devices", "seed2", OP, 0.7)
    spice_run(tmp_path, "chosen", "seed1001", OP, 4.0)
    rows = budget.table(budget.spice_runs(tmp_path))
    assert rows[("montecarlo", "devices")] == (2, 2, pytest.approx(1.2))
    assert rows[("montecarlo", "chosen")] == (1, 1, 4.0)


def test_own_run_without_its_log_or_no_runs_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no simulation runs"):
        budget.spice_runs(tmp_path)
    spice_run(tmp_path, "devices", "seed1", OP, 0.5)
    (tmp_path / "devices" / "seed1" / "ngspice.log").unlink()
    with pytest.raises(budget.BudgetError, match="without its log"):
        budget.spice_runs(tmp_path)
