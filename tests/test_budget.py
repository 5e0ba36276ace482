"""Tests of the CI budget table (larvix.budget)."""
import os
import time

import pytest

from larvix import budget

DC = "* deck\n.control\nsave vout#branch\ndc vcode 0 255 1\n.endc\n"
OP = "* deck\n.control\nop\n.endc\n"


def run(root, bench, point, deck, seconds, context="", start=1000.0):
    folder = root / context / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))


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


def test_a_row_prints_its_own_core_minutes(tmp_path, capsys):
    run(tmp_path, "static", "tt", DC, 120)
    assert budget.main([str(tmp_path), "--cores", "8"]) == 0
    assert "| spec | static | 1 | 256 | 120 s | 2.0 |" in capsys.readouterr().out


@pytest.mark.parametrize("cores", [2, 8])
def test_just_past_the_hard_limit_fails(tmp_path, capsys, cores):
    run(tmp_path, "static", "tt", DC, cores * 60 * 60 + 6)
    assert budget.main([str(tmp_path), "--cores", str(cores)]) == 1
    assert f"budget: FAIL: {cores * 60 + 0.1:.1f} core-minutes is over {cores * 60}" in capsys.readouterr().out


@pytest.mark.parametrize("cores", [2, 8])
def test_just_under_the_hard_limit_passes_over_the_plan(tmp_path, capsys, cores):
    run(tmp_path, "static", "tt", DC, cores * 60 * 60 - 6)
    assert budget.main([str(tmp_path), "--cores", str(cores)]) == 0
    out = capsys.readouterr().out
    assert f"at most {cores * 60} (60 minutes on each of {cores} cores)" in out
    assert "over the plan" in out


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


def test_decks_of_a_benchs_own_command_count_as_its_runs(tmp_path):
    run(tmp_path, "static", "tt", DC, 80)
    for name, deck, seconds in (("part0", "* deck\ntran 1n 420n 0 5n\n", 600), ("part1", "* d\ntran 1n 420n\n", 620),
                                ("static", DC, 48)):
        run(tmp_path, "ramp", f"tt/{name}", deck, seconds)
    (tmp_path / "spec" / "ramp" / "tt" / "command.log.cmd").write_text("python -m larvix.ramp\n")
    rows = budget.table(budget.runs(tmp_path))
    assert rows[("spec", "ramp")] == (3, 420 + 420 + 256, 1268.0)
    assert rows[("spec", "static")] == (1, 256, 80.0)


def test_a_nested_run_without_a_command_is_not_a_run(tmp_path):
    run(tmp_path, "static", "tt", DC, 80)
    run(tmp_path, "ramp", "tt/part0", DC, 600)
    assert budget.table(budget.runs(tmp_path)) == {("spec", "static"): (1, 256, 80.0)}


def spice_run(root, batch, name, deck, seconds, start=2000.0):
    folder = root / batch / name
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / "ngspice.log").write_text("done\n")
    os.utime(folder / "deck.sp", (start, start))
    os.utime(folder / "ngspice.log", (start + seconds, start + seconds))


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


def test_phases_are_signoff_contexts_and_monte_carlo_batches(tmp_path):
    run(tmp_path / "signoff", "static", "tt", OP, 300, start=1000.0)
    run(tmp_path / "signoff", "static", "ss", OP, 200, start=1100.0)
    run(tmp_path / "signoff", "static", "tt", OP, 90, context="faults/halve", start=1500.0)
    spice_run(tmp_path / "montecarlo", "devices", "seed1", OP, 2.0, start=100.0)
    spice_run(tmp_path / "montecarlo", "devices", "seed2", OP, 3.0, start=101.0)
    spice_run(tmp_path / "montecarlo", "chosen", "seed1", OP, 4.0, start=200.0)
    found = budget.runs(tmp_path / "signoff") + budget.spice_runs(tmp_path / "montecarlo")
    shown = [(phase.name, len(phase.members), phase.seconds, phase.span, phase.longest)
             for phase in budget.phases(found)]
    assert shown == [("montecarlo/devices", 2, 5.0, 4.0, 3.0), ("montecarlo/chosen", 1, 4.0, 4.0, 4.0),
                     ("spec", 2, 500.0, 300.0, 300.0), ("faults/halve", 1, 90.0, 90.0, 90.0)]


@pytest.mark.parametrize("a, b, span", [((1000.0, 600), (1050.0, 100), 600.0), ((1050.0, 100), (1000.0, 600), 600.0),
                                        ((1000.0, 100), (1050.0, 600), 650.0), ((1050.0, 600), (1000.0, 100), 650.0)])
def test_phase_span_and_longest_run_in_both_orders(tmp_path, a, b, span):
    run(tmp_path, "a", "tt", OP, a[1], start=a[0])
    run(tmp_path, "b", "tt", OP, b[1], start=b[0])
    phase, = budget.phases(budget.runs(tmp_path))
    assert (phase.start, phase.span, phase.longest, phase.seconds) == (1000.0, span, 600.0, 700.0)


@pytest.mark.parametrize("settle_first, cores, term", [(True, 8, 1800.0), (True, 2, 2400.0),
                                                       (False, 8, 1800.0), (False, 2, 3000.0)])
def test_the_longest_run_and_the_queue_order_decide_a_phase(tmp_path, settle_first, cores, term):
    """On 8 cores the longest run decides. On 2 the runs are taken in their order of start, so a
    long run queued last ends alone at the tail."""
    run(tmp_path, "settle", "tt", OP, 1800, start=1000.0 if settle_first else 1010.0)
    for i in range(4):
        run(tmp_path, "static", f"point{i}", OP, 600, start=1001.0 + i)
    phase, = budget.phases(budget.runs(tmp_path))
    assert phase.seconds == 4200.0
    assert phase.projected(cores) == term >= max(phase.seconds / cores, phase.longest)
    assert budget.projected([phase], 120.0, cores) == 120.0 + term


def test_a_phase_keeps_its_own_limit_of_runs_at_once(tmp_path):
    """Five runs of 60 s that went two at a time on 8 cores, as a fault's sign-off runs them."""
    for i in range(5):
        run(tmp_path, "static", f"point{i}", OP, 60, context="faults/halve", start=1000.0 + 61.0 * (i // 2))
    phase, = budget.phases(budget.runs(tmp_path))
    assert phase.width == 2
    assert phase.projected(8, own=8) == phase.projected(2, own=8) == 180.0
    assert phase.projected(8, own=2) == 60.0
    assert phase.projected(8) == 60.0


@pytest.mark.parametrize("wide_first", [True, False])
def test_unequal_phases_in_both_orders(tmp_path, wide_first):
    """A wide phase, decided by its core time over the cores, and a narrow one, decided by its longest run."""
    wide, narrow = (1000.0, 5000.0) if wide_first else (5000.0, 1000.0)
    for i in range(10):
        run(tmp_path, "static", f"point{i}", OP, 600, start=wide + i)
    run(tmp_path, "settle", "tt", OP, 900, context="faults/halve", start=narrow)
    run(tmp_path, "settle", "ss", OP, 100, context="faults/halve", start=narrow)
    found_phases = budget.phases(budget.runs(tmp_path))
    assert [phase.name for phase in found_phases] == (["spec", "faults/halve"] if wide_first else ["faults/halve", "spec"])
    assert budget.projected(found_phases, 60.0, 2) == pytest.approx(60.0 + 6000.0 / 2 + 900.0)
    # ten runs of 600 s on 8 cores take two rounds
    assert budget.projected(found_phases, 60.0, 8) == pytest.approx(60.0 + 1200.0 + 900.0)


def test_phases_that_overlap_in_time_are_one(tmp_path):
    run(tmp_path, "static", "tt", OP, 600, context="faults/one", start=1000.0)
    run(tmp_path, "static", "tt", OP, 600, context="faults/two", start=1300.0)
    run(tmp_path, "static", "tt", OP, 100, context="faults/three", start=1900.0)
    found_phases = budget.phases(budget.runs(tmp_path))
    assert [(phase.name, phase.span, phase.seconds) for phase in found_phases] == [
        ("faults/one + faults/two", 900.0, 1200.0), ("faults/three", 100.0, 100.0)]


def stamped(tmp_path, minutes_ago):
    """A start stamp written minutes ago; its time in seconds."""
    start = int(time.time()) - round(minutes_ago * 60)
    (tmp_path / "test.start").write_text(f"{start}\n")
    return start


@pytest.mark.parametrize("cores, count, seconds", [(2, 4, 600), (8, 32, 200), (3, 6, 600)])
@pytest.mark.parametrize("margin, code", [(-6, 0), (6, 1)])
def test_projection_just_under_and_past_the_wall_limit(tmp_path, capsys, cores, count, seconds, margin, code):
    """Runs side by side whose core time over the cores is 10 minutes more than their span, so the
    projection is the wall time plus 10 minutes."""
    start = stamped(tmp_path, 50 + margin / 60)
    for i in range(count):
        run(tmp_path / "signoff", "static", f"point{i}", OP, seconds, start=start + 300.0)
    assert budget.main([str(tmp_path / "signoff"), "--cores", str(cores), "--start", str(tmp_path / "test.start")]) == code
    out = capsys.readouterr().out
    assert f"| spec | {count} | {count * seconds / 60:.1f} | {seconds} s | {seconds} s |" in out
    assert f"nproc: {cores}" in out
    assert f"serial part: {(3000 + margin - seconds) / 60:.1f} min" in out
    assert f"{(3600 + margin) / 60:.1f} min on {cores} cores" in out
    assert ("budget: FAIL: the projected wall time" in out) == (code == 1)


def test_own_cores_decide_not_two(tmp_path, capsys):
    start = stamped(tmp_path, 20)
    for i in range(32):
        run(tmp_path / "signoff", "static", f"point{i}", OP, 200, start=start + 60.0)
    assert budget.main([str(tmp_path / "signoff"), "--cores", "8", "--start", str(tmp_path / "test.start")]) == 0
    out = capsys.readouterr().out
    assert "projected wall time: 70.0 min on 2 cores, 30.0 min on 8 cores, at most 60" in out
    assert "FAIL" not in out


@pytest.mark.parametrize("damage, cause", [("report", "missing"), ("stamp", "missing start stamp"),
                                           ("garbled", "not a start time"), ("empty", "not a start time"),
                                           ("fraction", "not a start time"), ("future", "in the future")])
def test_missing_or_garbled_input_of_the_projection_fails(tmp_path, capsys, damage, cause):
    start = stamped(tmp_path, 30)
    run(tmp_path / "signoff", "static", "tt", OP, 60, start=start + 60.0)
    report = signoff_run(tmp_path / "dac", 600.0)
    stamp = tmp_path / "test.start"
    if damage == "report":
        report.unlink()
    elif damage == "stamp":
        stamp.unlink()
    elif damage == "garbled":
        stamp.write_text("Sun Dec 20 23:26:20 UTC 2026\n")
    elif damage == "empty":
        stamp.write_text("")
    elif damage == "fraction":
        stamp.write_text(f"{start}.5\n")
    else:
        stamp.write_text(f"{int(time.time()) + 600}\n")
    assert budget.main([str(tmp_path / "signoff"), "--dac-signoff", str(report), "--cores", "2",
                        "--start", str(stamp)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("budget: FAIL: ")
    assert cause in out


def test_no_cores_fail(tmp_path, capsys):
    run(tmp_path, "static", "tt", OP, 60)
    assert budget.main([str(tmp_path), "--cores", "0"]) == 1
    assert capsys.readouterr().out.startswith("budget: FAIL: --cores 0")


def test_negative_serial_part_fails(tmp_path):
    """Two phases that overlap but were not joined: their spans exceed the wall time."""
    run(tmp_path, "static", "tt", OP, 600, context="faults/one", start=1000.0)
    run(tmp_path, "static", "tt", OP, 600, context="faults/two", start=1300.0)
    found = budget.runs(tmp_path)
    unjoined = [budget.Phase(context, [each for each in found if each.context == context])
                for context in ("faults/one", "faults/two")]
    assert budget.serial_part(budget.phases(found), 1000.0, 2000.0) == 100.0
    with pytest.raises(budget.BudgetError, match="add up to 20.0 minutes, more than the 16.7 minutes"):
        budget.serial_part(unjoined, 1000.0, 2000.0)


def test_run_ending_after_now_fails(tmp_path, capsys):
    start = stamped(tmp_path, 10)
    run(tmp_path / "signoff", "static", "tt", OP, 1200, start=start + 60.0)
    assert budget.main([str(tmp_path / "signoff"), "--cores", "2", "--start", str(tmp_path / "test.start")]) == 1
    out = capsys.readouterr().out
    assert out.startswith("budget: FAIL: phase spec ends")


def test_phase_before_the_stamp_counts_in_the_projection_only(tmp_path, capsys):
    """Monte Carlo data that make found up to date: its batch ran before the stamp."""
    start = stamped(tmp_path, 30)
    run(tmp_path / "signoff", "static", "tt", OP, 600, start=start + 60.0)
    spice_run(tmp_path / "montecarlo", "chosen", "seed1", OP, 300, start=start - 4000.0)
    spice_run(tmp_path / "montecarlo", "chosen", "seed2", OP, 100, start=start - 4000.0)
    assert budget.main([str(tmp_path / "signoff"), "--montecarlo", str(tmp_path / "montecarlo"), "--cores", "2",
                        "--start", str(tmp_path / "test.start")]) == 0
    out = capsys.readouterr().out
    assert "| montecarlo/chosen, before the start stamp | 2 | 6.7 | 300 s | 300 s |" in out
    assert "serial part: 20.0 min of the 30.0 min" in out
    assert "projected wall time: 35.0 min on 2 cores, 35.0 min on 8 cores" in out


def test_phase_across_the_stamp_fails(tmp_path, capsys):
    start = stamped(tmp_path, 30)
    run(tmp_path / "signoff", "static", "tt", OP, 600, start=start + 60.0)
    spice_run(tmp_path / "montecarlo", "chosen", "seed1", OP, 300, start=start - 4000.0)
    spice_run(tmp_path / "montecarlo", "chosen", "seed2", OP, 300, start=start + 900.0)
    assert budget.main([str(tmp_path / "signoff"), "--montecarlo", str(tmp_path / "montecarlo"), "--cores", "2",
                        "--start", str(tmp_path / "test.start")]) == 1
    assert "budget: FAIL: phase montecarlo/chosen holds runs from before the start stamp and after it" in capsys.readouterr().out


def test_no_stamp_no_projection(tmp_path, capsys):
    run(tmp_path, "static", "tt", OP, 60)
    assert budget.main([str(tmp_path), "--cores", "2"]) == 0
    out = capsys.readouterr().out
    assert "projected wall time: none made, no --start stamp given" in out
    assert "serial part" not in out


def cace_run(root, parameter, seconds, start=1000.0, decks=1):
    folder = root / "RUN_2026" / "parameters" / parameter / "run_0"
    folder.mkdir(parents=True)
    for k in range(decks):
        (folder / f"{parameter}{k or ''}.spice").write_text(DC)
        os.utime(folder / f"{parameter}{k or ''}.spice", (start, start))
    (folder / "ngspice_stdout.out").write_text("done\n")
    os.utime(folder / "ngspice_stdout.out", (start + seconds, start + seconds))


def test_cace_run_counts_from_its_deck_to_ngspices_output(tmp_path):
    cace_run(tmp_path, "static_tt", 50.0)
    found = budget.cace_runs(tmp_path)
    assert [(r.context, r.bench, r.points, r.seconds) for r in found] == [("cace", "static_tt", 256, 50.0)]


def test_cace_without_runs_or_with_two_decks_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no CACE runs"):
        budget.cace_runs(tmp_path)
    cace_run(tmp_path, "static_tt", 50.0, decks=2)
    with pytest.raises(budget.BudgetError, match="2 decks"):
        budget.cace_runs(tmp_path)
