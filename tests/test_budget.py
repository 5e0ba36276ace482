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


@pytest.mark.parametrize("tran, points", [("tran 1n 320n", 320), ("tran 1e-9 3.2e-7 0 1n", 320),
                                          ("tran 10p 1u", 100000), ("tran 0.5ns 2ns", 4)])
def test_points_of_a_transient(tmp_path, tran, points):
    (tmp_path / "a.sp").write_text(f"* deck\n.control\n{tran}\n.endc\n")
    assert budget.points_of(tmp_path / "a.sp") == points


@pytest.mark.parametrize("deck, cause", [("* deck\n.end\n", "no analysis"),
                                         ("* d\nac dec 10 1 1g\n", "no point count"),
                                         ("* d\ndc vcode 0 x 1\n", "unparsed"),
                                         ("* d\ntran 1x 10n\n", "unparsed transient"),
                                         ("* d\ntran 1n\n", "unparsed transient"),
                                         ("* d\ntran 0 10n\n", "positive")])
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


def flow_log(root, name, line):
    folder = root / "logs" / "ihp-sg13g2" / "ampdac_logic" / "base"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(f"step output\n{line}\n")


STEP = "Elapsed time: 0:{}[h:]min:sec. CPU time: user {} sys {} (99%). Peak memory: 100KB."


def test_flow_times_sum_wall_and_cpu(tmp_path):
    flow_log(tmp_path, "1_2_yosys.log", STEP.format("01.50", "1.20", "0.30"))
    flow_log(tmp_path, "5_2_route.log", "Elapsed time: 1:02:03.00[h:]min:sec. CPU time: user 7000.0 sys 5.0 (99%).")
    steps, wall, cpu = budget.flow_times(tmp_path)
    assert steps == 2
    assert wall == pytest.approx(1.5 + 3723.0)
    assert cpu == pytest.approx(1.5 + 7005.0)


@pytest.mark.parametrize("line, cause", [("no time here", "no elapsed time"),
                                         ("Elapsed time: soon. CPU time: user 1 sys 1", "unparsed")])
def test_flow_step_without_a_time_fails(tmp_path, line, cause):
    flow_log(tmp_path, "1_2_yosys.log", STEP.format("01.50", "1.20", "0.30"))
    flow_log(tmp_path, "3_3_place_gp.log", line)
    with pytest.raises(budget.BudgetError, match=cause):
        budget.flow_times(tmp_path)


def test_no_flow_logs_fail(tmp_path):
    with pytest.raises(budget.BudgetError, match="no step logs"):
        budget.flow_times(tmp_path)


def signoff_run(folder, seconds):
    """A sign-off folder whose report was written seconds after the run's start marker."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".signoff").write_text("")
    report = folder / "report.json"
    report.write_text("{}")
    os.utime(folder / ".signoff", (1000.0, 1000.0))
    os.utime(report, (1000.0 + seconds, 1000.0 + seconds))
    return report


def test_signoff_seconds_runs_from_the_start_marker_to_the_report(tmp_path):
    assert budget.signoff_seconds(signoff_run(tmp_path, 2552.0)) == 2552.0


@pytest.mark.parametrize("damage, cause", [("report", "missing"), ("marker", "not a sign-off run"),
                                           ("older", "not newer")])
def test_bad_signoff_folder_fails(tmp_path, damage, cause):
    report = signoff_run(tmp_path, 90.0)
    if damage == "report":
        report.unlink()
    elif damage == "marker":
        (tmp_path / ".signoff").unlink()
    else:
        os.utime(report, (900.0, 900.0))
    with pytest.raises(budget.BudgetError, match=cause):
        budget.signoff_seconds(report)


def test_logic_counts_in_the_total(tmp_path, capsys):
    run(tmp_path / "signoff", "static", "tt", DC, 60 * 60)
    flow_log(tmp_path / "flow", "1_2_yosys.log", STEP.format("30.00", "110.0", "10.0"))
    report = signoff_run(tmp_path / "logic", 90.0)
    assert budget.main([str(tmp_path / "signoff"), "--flow", str(tmp_path / "flow"),
                        "--logic-signoff", str(report), "--cores", "2"]) == 0
    out = capsys.readouterr().out
    assert "| logic | flow, 1 steps | | | 30 s in its steps on 2 cores | 2.0 (CPU) |" in out
    assert "| logic | sign-off | | | 90 s on 2 cores | 3.0 (wall x cores) |" in out
    assert "total: 65.0 core-minutes" in out


def test_dac_signoff_wall_time_is_printed_apart_from_the_total(tmp_path, capsys):
    run(tmp_path, "static", "tt", DC, 60.0)
    report = signoff_run(tmp_path / "dac", 600.0)
    assert budget.main([str(tmp_path), "--dac-signoff", str(report), "--cores", "2"]) == 0
    out = capsys.readouterr().out
    assert "total: 1.0 core-minutes" in out
    assert "the DAC's sign-off: 600 s on 2 cores, 20.0 core-minutes held" in out
