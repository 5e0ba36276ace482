"""Tests of the settle bench's post script (larvix.settling)."""
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from larvix import settling as st

PERIOD = 25e-9
FIRST_RISE = 5e-9
VDD = 1.2
LSB = 20e-6
OFFSET = 1e-6
HALF_LSB = LSB / 2

# a held first edge, then code 0 to 255 in ZOH settling in 0.5 ns
ZOH_STEP = [(0, None, None), (0, (255, 0.5), None)]
HOLD = (1, None, None)


def stairs(cycles, shape="linear", spikes=()):
    """Rows `t iout t clk t interp` of clock cycles (interp, rise, fall). Rise and fall are
    (code, settle_ns) at that bank edge, or None where the code holds; with shape "exp"
    settle_ns is the time constant instead of the time to enter +-0.5 LSB. Each spike
    (cycle, height_lsb) is a triangle on the current that peaks 0.1 ns after the cycle's
    falling edge and is gone 0.5 ns after it."""
    edges, rises, falls, interp_points = [], [], [], [(0.0, cycles[0][0] * VDD)]
    for k, (interp, rise, fall) in enumerate(cycles):
        rise_at = FIRST_RISE + k * PERIOD
        fall_at = rise_at + PERIOD / 2
        rises.append(rise_at)
        falls.append(fall_at)
        interp_points += [(k * PERIOD + 1e-9, interp_points[-1][1]), (k * PERIOD + 1.05e-9, interp * VDD)]
        edges.append((rise_at, rise))
        if interp:
            edges.append((fall_at, fall))
        else:
            assert fall is None, "a ZOH falling edge loads no bank"
    end = len(cycles) * PERIOD + 2e-9

    fine = [np.arange(at, at + 2e-9, 2e-12) for at, _ in edges]
    fine += [np.arange(falls[cycle], falls[cycle] + 2e-9, 2e-12) for cycle, _ in spikes]
    time = np.unique(np.round(np.concatenate([np.arange(0, end, 20e-12)] + fine), 16))

    clk_points = [(0.0, 0.0)]
    for rise_at, fall_at in zip(rises, falls):
        clk_points += [(rise_at - 25e-12, 0.0), (rise_at + 25e-12, VDD),
                       (fall_at - 25e-12, VDD), (fall_at + 25e-12, 0.0)]
    clk = np.interp(time, *zip(*clk_points))
    interp = np.interp(time, *zip(*interp_points))

    current = np.full_like(time, OFFSET)
    for at, spec in edges:
        if spec is None:
            continue
        code, settle = spec
        start = np.interp(at, time, current)
        target = OFFSET + code * LSB
        since = np.clip((time - at) * 1e9, 0, None)
        if shape == "exp":
            left = np.exp(-since / settle)
        else:
            ramp = settle / (1 - HALF_LSB / abs(target - start))
            left = np.clip(1 - since / ramp, 0, None)
        after = time >= at
        current[after] = (target + (start - target) * left)[after]

    for cycle, height in spikes:
        at = falls[cycle]
        current += height * LSB * np.interp(time, [at, at + 100e-12, at + 500e-12], [0, 1, 0])
    return np.column_stack([time, current, time, clk, time, interp])


def text(rows):
    return "".join(" " + "  ".join(f"{v: .10e}" for v in row) + " \n" for row in rows)


def write(folder, rows):
    path = folder / st.TRACE
    path.write_text(rows if isinstance(rows, str) else text(rows))
    return path


def measure(folder, cycles, shape="linear", spikes=()):
    table, figures = st.measure(*st.read_trace(write(folder, stairs(cycles, shape, spikes))))
    return table, figures


def test_two_stairs_of_1ns(tmp_path):
    table, fig = measure(tmp_path, ZOH_STEP + [(1, (127.5, 1.0), (0, 1.0)), HOLD])
    assert fig["settle_interp_ns"] == pytest.approx(1.0, abs=0.005)
    assert fig["settle_zoh_ns"] == pytest.approx(0.5, abs=0.005)
    assert fig["settle_ns"] == fig["settle_interp_ns"]
    assert fig["settle_edges"] == 3
    judged = [(row["clock"], row["mode"], round(row["step_lsb"], 3)) for row in table if row["settle_ns"] is not None]
    assert judged == [("rise", "zoh", 255), ("rise", "interp", -127.5), ("fall", "interp", -127.5)]


@pytest.mark.parametrize("slow", [4.9, 5.1])
def test_one_half_near_the_limit(tmp_path, slow):
    fig = measure(tmp_path, ZOH_STEP + [(1, (127.5, 1.0), (0, slow)), HOLD])[1]
    assert fig["settle_ns"] == pytest.approx(slow, abs=0.005)
    assert (fig["settle_ns"] > 5.0) == (slow > 5.0)


@pytest.mark.parametrize("slow, fails", [(11.4, False), (11.6, True), (12.0, True)])
def test_still_moving_in_the_target_window_fails(tmp_path, slow, fails):
    # the interp half's window starts 11.5 ns after its edge
    cycles = ZOH_STEP + [(1, (127.5, 1.0), (0, slow)), HOLD]
    if fails:
        with pytest.raises(st.SettlingError, match=r"interp edge \(fall\) at 67.500 ns.* never settles"):
            measure(tmp_path, cycles)
    else:
        assert measure(tmp_path, cycles)[1]["settle_ns"] == pytest.approx(slow, abs=0.005)


@pytest.mark.parametrize("first, second", [(3.0, 1.5), (1.5, 3.0)])
def test_worst_step_in_either_order(tmp_path, first, second):
    cycles = ZOH_STEP + [(1, (127.5, first), (0, first)), (1, (63.5, second), (127, second)), HOLD]
    fig = measure(tmp_path, cycles)[1]
    assert fig["settle_interp_ns"] == pytest.approx(3.0, abs=0.005)
    assert fig["settle_edges"] == 5


@pytest.mark.parametrize("zoh, interp", [(2.0, 1.0), (1.0, 2.0)])
def test_worst_mode_in_either_order(tmp_path, zoh, interp):
    cycles = [(0, None, None), (0, (255, zoh), None), (1, (127.5, interp), (0, interp)), HOLD]
    fig = measure(tmp_path, cycles)[1]
    assert (fig["settle_zoh_ns"], fig["settle_interp_ns"]) == pytest.approx((zoh, interp), abs=0.005)
    assert fig["settle_ns"] == pytest.approx(2.0, abs=0.005)


def test_first_order_step_by_hand(tmp_path):
    # I(t) = target + step exp(-t / tau) enters +-0.5 LSB at t = tau ln(step / 0.5 LSB):
    # 1 ns ln(255 / 0.5) = 6.234 ns for the ZOH step, 1 ns ln(127.5 / 0.5) = 5.541 ns for each half
    tau = 1.0
    cycles = ZOH_STEP[:1] + [(0, (255, tau), None), (1, (127.5, tau), (0, tau)), HOLD]
    table, fig = measure(tmp_path, cycles, shape="exp")
    assert fig["settle_zoh_ns"] == pytest.approx(tau * math.log(255 / 0.5), rel=0.01)
    assert fig["settle_interp_ns"] == pytest.approx(tau * math.log(127.5 / 0.5), rel=0.01)
    assert fig["settle_ns"] == fig["settle_zoh_ns"]
    for row in table:
        if row["settle_ns"] is not None:
            assert row["settle_ns"] == pytest.approx(tau * math.log(abs(row["step_lsb"]) / 0.5), rel=0.01)


def test_zoh_falling_edge_loads_no_bank(tmp_path):
    # settles 12 ns after the ZOH edge, past the falling edge's 11.5 ns
    zoh = [(0, None, None), (0, (255, 12.0), None)]
    table, fig = measure(tmp_path, zoh + [(1, (127.5, 1.0), (0, 1.0)), HOLD])
    assert fig["settle_zoh_ns"] == pytest.approx(12.0, abs=0.005)
    assert [(round(row["edge_ns"], 3), row["clock"]) for row in table] == [
        (5, "rise"), (30, "rise"), (55, "rise"), (67.5, "fall"), (80, "rise"), (92.5, "fall")]

    interp = [(1, None, None), (1, (255, 12.0), None)]
    with pytest.raises(st.SettlingError, match=r"interp edge \(rise\) at 30.000 ns.* never settles"):
        measure(tmp_path, interp + [(1, (127.5, 1.0), (0, 1.0)), HOLD])


@pytest.mark.parametrize("level, missing", [(0.0, "interp"), (VDD, "zoh")])
def test_flat_interp_leaves_a_mode_without_edges(tmp_path, level, missing):
    rows = stairs(ZOH_STEP + [(1, (127.5, 1.0), (0, 1.0)), HOLD])
    rows[:, 5] = level
    with pytest.raises(st.SettlingError, match=f"no edge moves the output with the {missing} mode"):
        st.measure(*st.read_trace(write(tmp_path, rows)))


# ZOH falling edges at 17.5 ns (before the step) and 42.5 ns (after the step has settled)
FEEDTHROUGH = ZOH_STEP + [(1, (127.5, 1.0), (0, 1.0)), HOLD]


@pytest.mark.parametrize("first, second", [(0.6, 0.4), (0.4, 0.6)])
def test_feedthrough_is_the_larger_spike_in_either_order(tmp_path, first, second):
    fig = measure(tmp_path, FEEDTHROUGH, spikes=[(0, first), (1, second)])[1]
    assert fig["feedthrough_lsb"] == pytest.approx(0.6, abs=0.001)
    assert fig["feedthrough_edge_ns"] == pytest.approx(17.5 if first > second else 42.5, abs=0.001)


@pytest.mark.parametrize("height", [0.49, 0.51])
def test_feedthrough_near_half_an_lsb(tmp_path, height):
    fig = measure(tmp_path, FEEDTHROUGH, spikes=[(1, height)])[1]
    assert fig["feedthrough_lsb"] == pytest.approx(height, abs=0.001)
    assert (fig["feedthrough_lsb"] > 0.5) == (height > 0.5)

    # past the band the spike is the ZOH step's last exit: 12.5 ns to the falling edge,
    # then 0.1 + 0.4 (0.01 / 0.51) ns down the spike
    plain = measure(tmp_path, FEEDTHROUGH)[1]
    if height < 0.5:
        settle = ["settle_ns", "settle_zoh_ns", "settle_interp_ns", "settle_edges"]
        assert [fig[name] for name in settle] == [plain[name] for name in settle]
    else:
        assert fig["settle_zoh_ns"] == pytest.approx(12.5 + 0.1 + 0.4 * 0.01 / 0.51, abs=0.005)
        assert fig["settle_ns"] == fig["settle_zoh_ns"]
        assert fig["settle_interp_ns"] == plain["settle_interp_ns"]


@pytest.mark.parametrize("first, second", [(-0.7, 0.3), (0.3, -0.7)])
def test_negative_feedthrough_counts_by_its_size(tmp_path, first, second):
    fig = measure(tmp_path, FEEDTHROUGH, spikes=[(0, first), (1, second)])[1]
    assert fig["feedthrough_lsb"] == pytest.approx(0.7, abs=0.001)
    assert fig["feedthrough_edge_ns"] == pytest.approx(17.5 if first < 0 else 42.5, abs=0.001)


def test_feedthrough_after_the_last_bank_edge_is_left_out(tmp_path):
    # the last cycle is ZOH, so its falling edge at 92.5 ns comes after the last bank edge
    cycles = ZOH_STEP + [(1, (127.5, 1.0), (0, 1.0)), (0, None, None)]
    fig = measure(tmp_path, cycles, spikes=[(1, 0.3), (3, 2.0)])[1]
    assert fig["feedthrough_lsb"] == pytest.approx(0.3, abs=0.001)
    assert fig["feedthrough_edge_ns"] == pytest.approx(42.5, abs=0.001)


def interp_high_at_every_fall(spikes=()):
    """FEEDTHROUGH with INTERP low from 26 to 36 ns around the ZOH step and from 85 ns on,
    so the only ZOH falling edge (92.5 ns) follows the last bank edge."""
    rows = stairs(FEEDTHROUGH, spikes=spikes)
    low = ((rows[:, 0] > 26e-9) & (rows[:, 0] < 36e-9)) | (rows[:, 0] > 85e-9)
    rows[:, 5] = np.where(low, 0.0, VDD)
    return rows


def test_no_feedthrough_without_an_edge_that_moves_no_bank(tmp_path):
    rows = stairs(FEEDTHROUGH, spikes=[(0, 0.6)])
    rows[:, 5] = VDD
    time, current, clk, interp = st.read_trace(write(tmp_path, rows))
    assert [clock for _, clock, high in st.clock_edges(time, clk, interp) if not high] == []
    with pytest.raises(st.SettlingError, match="with the zoh mode"):
        st.measure(time, current, clk, interp)

    # edges before the first or after the last bank edge with a target
    starts, targets = [5e-9, 17.5e-9, 30e-9], [OFFSET, OFFSET]
    for idle in ([], [2e-9], [42.5e-9]):
        assert st.feedthrough(time, current, starts, targets, idle) is None

    table, fig = st.measure(*st.read_trace(write(tmp_path, interp_high_at_every_fall([(3, 2.0)]))))
    assert [(round(row["edge_ns"], 3), row["mode"]) for row in table] == [
        (5, "interp"), (17.5, "interp"), (30, "zoh"), (42.5, "interp"),
        (55, "interp"), (67.5, "interp"), (80, "interp")]
    assert "feedthrough_lsb" not in fig
    assert "feedthrough_edge_ns" not in fig
    assert fig["settle_zoh_ns"] == pytest.approx(0.5, abs=0.005)


def test_mean_is_time_weighted():
    time = np.concatenate([np.linspace(0, 0.5, 51), [1.0]])
    assert st.mean(time, time, 0.25, 0.75) == pytest.approx(0.5)
    assert st.mean(time, time, 0.0, 1.0) == pytest.approx(0.5)


def test_bad_traces_fail(tmp_path):
    lines = text(stairs(ZOH_STEP + [(1, (127.5, 1.0), (0, 1.0)), HOLD])).splitlines(keepends=True)
    words = lines[9].split()

    def tenth(*row):
        return lines[:9] + [" ".join(row) + "\n"] + lines[10:]

    cases = [(tenth(words[0], words[1] + "x", *words[2:]), "line 10: not 6 numbers"),
             (tenth(*words[:5]), "line 10: not 6 numbers"),
             (tenth(), "line 10: not 6 numbers"),
             (["t iout t clk t interp\n"] + lines, "line 1: not 6 numbers"),
             (tenth(words[0], "nan", *words[2:]), "line 10: not finite"),
             (tenth(*words[:2], "1.0e-06", *words[3:]), "line 10: the time columns disagree"),
             (lines[:9] + [lines[10], lines[9]] + lines[11:], "line 11: time runs backwards"),
             (lines[:99], "99 points")]
    for case, cause in cases:
        with pytest.raises(st.SettlingError, match=cause):
            st.read_trace(write(tmp_path, "".join(case)))
    with pytest.raises(st.SettlingError, match="missing"):
        st.read_trace(tmp_path / "absent.txt")


def test_short_or_still_traces_fail(tmp_path):
    rows = stairs(ZOH_STEP + [(1, (127.5, 1.0), (0, 1.0)), HOLD])
    flat = rows.copy()
    flat[:, 3] = 0.6 + 0.01 * np.sin(flat[:, 0] * 1e9)
    cases = [(flat, r"clk swings 0\.0\d+ V only"),
             (stairs([(0, None, None), (0, (255, 0.5), None)]), "2 bank edges"),
             (stairs([(0, None, None)] * 2 + [(1, None, None)] * 2), "zero span"),
             (stairs([(1, None, None), (1, (255, 0.5), None), (1, None, None)]), "with the zoh mode")]
    for case, cause in cases:
        with pytest.raises(st.SettlingError, match=cause):
            st.measure(*st.read_trace(write(tmp_path, case)))


def test_main_prints_each_figure_once(tmp_path, capsys):
    write(tmp_path, stairs(ZOH_STEP + [(1, (127.5, 1.0), (0, 1.0)), HOLD]))
    assert st.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = [line for line in out if not line.startswith("* ")]
    assert [line.split(" = ")[0] for line in figures] == ["settle_ns", "settle_zoh_ns", "settle_interp_ns",
                                                           "settle_edges", "feedthrough_lsb"]
    for line in figures:
        assert re.fullmatch(r"\w+ = -?[\d.]+(e[-+]\d+)?", line)
    # the header, six bank edges and the feedthrough's edge
    assert len(out) - len(figures) == 1 + 6 + 1


def test_main_fails_on_an_empty_folder_or_a_step_that_never_settles(tmp_path, capsys):
    assert st.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("settling: missing")

    write(tmp_path, stairs(ZOH_STEP + [(1, (127.5, 1.0), (0, 12.0)), HOLD]))
    assert st.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("settling: the interp edge (fall) at 67.500 ns")


def test_main_prints_feedthrough_once_with_its_edge(tmp_path, capsys):
    write(tmp_path, stairs(FEEDTHROUGH, spikes=[(0, 0.4), (1, -0.6)]))
    assert st.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = [line for line in out if not line.startswith("* ")]
    assert [line.split(" = ")[0] for line in figures] == [
        "settle_ns", "settle_zoh_ns", "settle_interp_ns", "settle_edges", "feedthrough_lsb"]
    assert float(figures[-1].split(" = ")[1]) == pytest.approx(0.6, abs=0.001)
    assert sum("feedthrough_lsb = " in line for line in out) == 1
    rows = [line for line in out if "feedthrough_lsb" in line and line.startswith("* ")]
    assert len(rows) == 1
    assert rows[0].split()[1:4] == ["42.500", "fall", "zoh"]
    assert not any("not measured" in line for line in out)


def test_main_says_when_feedthrough_is_not_measured(tmp_path, capsys):
    write(tmp_path, interp_high_at_every_fall([(3, 2.0)]))
    assert st.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert not any("feedthrough_lsb =" in line for line in out)
    assert [line for line in out if "feedthrough" in line] == [
        "* no edge that moves no bank (a zoh falling edge) lies between two bank edges, "
        "so feedthrough_lsb is not measured"]
    figures = [line.split(" = ")[0] for line in out if not line.startswith("* ")]
    assert figures == ["settle_ns", "settle_zoh_ns", "settle_interp_ns", "settle_edges"]

    # with INTERP high throughout the run fails and prints no figure at all
    rows = stairs(FEEDTHROUGH, spikes=[(0, 0.6)])
    rows[:, 5] = VDD
    write(tmp_path, rows)
    assert st.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "with the zoh mode" in captured.err


def test_main_fails_on_a_garbled_trace_with_feedthrough(tmp_path, capsys):
    rows = stairs(FEEDTHROUGH, spikes=[(0, 0.6), (1, 0.4)])
    lines = text(rows).splitlines(keepends=True)
    peak = int(np.argmin(np.abs(rows[:, 0] - 17.6e-9)))
    words = lines[peak].split()
    cases = [(lines[:peak] + [" ".join([words[0], "nan", *words[2:]]) + "\n"] + lines[peak + 1:], "not finite"),
             (lines[:peak] + [" ".join(words[:5]) + "\n"] + lines[peak + 1:], "not 6 numbers"),
             (lines[:peak] + [lines[peak + 1], lines[peak]] + lines[peak + 2:], "time runs backwards"),
             (lines[:99], "99 points")]
    for case, cause in cases:
        write(tmp_path, "".join(case))
        assert st.main([str(tmp_path)]) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert cause in captured.err


def test_module_reads_signoff_dir(tmp_path):
    write(tmp_path, stairs(ZOH_STEP + [(1, (127.5, 1.0), (0, 1.0)), HOLD]))
    run = subprocess.run([sys.executable, "-m", "larvix.settling"], capture_output=True,
                         text=True, env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": "."})
    assert run.returncode == 0, run.stderr
    assert "settle_edges = 3" in run.stdout
    run = subprocess.run([sys.executable, "-m", "larvix.settling"], capture_output=True,
                         text=True, env={"PYTHONPATH": "."})
    assert run.returncode == 1
    assert run.stderr.startswith("settling: no run folder")
