"""Tests of the image bench's post script (larvix.image)."""
import math
import re

import numpy as np
import pytest

from larvix import blockbench, image, spectrum

PERIOD = 25e-9
FIRST_RISE = 5e-9
EDGE = 0.1e-9
VDD = 1.2
LSB = 20e-6
OFFSET = 1e-6
INTERP_AT = 287.5e-9
# the banks' copies move this long after the clock edge's midpoint
LATENCY = 0.2e-9
RAMP = 50e-12
# Traces run to 505 ns by default, past the deck's 502.5 ns stop, which comes before the
# interpolated window measured at the pin ends.
STOP = 505e-9
FIGURES = ["image_dbc_zoh", "image_dbc_interp", "image_gain_db", "tau_ns", "tau_spread_ns", "theory_gain_db",
           "theory_zoh_dbc", "clk_duty_pct"]


def trace(duty=0.51, delays=None, periods=None, interp_at=INTERP_AT, stop=STOP, swapped=False, clock_delay=0.0):
    """Rows `t iout t clk t interp` of the bench: the tone on two banks of LSB each. Rising edge k
    samples code k; both banks show it from edge k + 1 with INTERP low, and with INTERP high bank
    B from the fall between, bank A the delays (cycled, the low phase by default) after bank B.
    periods is {k: period} from rising edge k to k + 1, k from 0; swapped exchanges the modes
    of the current while INTERP stays as it is."""
    codes = blockbench.tone_codes()
    high_time = duty * PERIOD
    delays = delays or [PERIOD - high_time]
    periods = periods or {}

    rises, at, k = [], FIRST_RISE + clock_delay, 0
    while at < stop:
        rises.append(at)
        at += periods.get(k, PERIOD)
        k += 1
    clk_points = [(0.0, 0.0)]
    for at in rises:
        clk_points += [(at, 0.0), (at + EDGE, VDD), (at + high_time, VDD), (at + high_time + EDGE, 0.0)]
    interp_points = [(0.0, 0.0)]
    if interp_at is not None:
        interp_points += [(interp_at, 0.0), (interp_at + EDGE, VDD)]

    def interpolating(at):
        return interp_at is not None and (at > interp_at + EDGE / 2) != swapped

    # bank steps (time, new code)
    bank_a, bank_b, count = [], [], 0
    for k, rise in enumerate(rises[:-1]):
        code = codes[k % len(codes)]
        fall = rise + high_time + EDGE / 2
        next_rise = rises[k + 1] + EDGE / 2
        if interpolating(fall):
            bank_b.append((fall + LATENCY, code))
            bank_a.append((fall + LATENCY + delays[count % len(delays)], code))
            count += 1
        else:
            bank_b.append((next_rise + LATENCY, code))
            bank_a.append((next_rise + LATENCY, code))

    corners = [at for at, _ in clk_points + interp_points]
    for steps in (bank_a, bank_b):
        corners += [at for at, _ in steps] + [at + RAMP for at, _ in steps]
    time = np.unique(np.concatenate([np.arange(0, stop, 0.25e-9), [stop], corners]))
    time = time[time <= stop]

    current = np.full_like(time, OFFSET)
    for steps in (bank_a, bank_b):
        level = 0
        for at, code in steps:
            current += (code - level) * LSB * np.clip((time - at) / RAMP, 0, 1)
            level = code
    clk = np.interp(time, *zip(*clk_points))
    interp = np.interp(time, *zip(*interp_points))
    return np.column_stack([time, current, time, clk, time, interp])


def write(folder, rows):
    path = folder / image.TRACE
    if isinstance(rows, str):
        path.write_text(rows)
    else:
        np.savetxt(path, rows, fmt="%.12e")
    return path


def measure(rows):
    return image.measure(rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 5])


def test_ideal_trace_gives_the_sinc_theory():
    found, figures = measure(trace())
    assert figures["image_dbc_zoh"] == pytest.approx(spectrum.zoh_image_dbc(), abs=0.05)
    assert figures["theory_zoh_dbc"] == pytest.approx(spectrum.zoh_image_dbc(), abs=1e-9)
    assert figures["tau_ns"] == pytest.approx(12.25, abs=0.01)
    assert figures["tau_spread_ns"] < 0.01
    assert figures["image_gain_db"] == pytest.approx(spectrum.interp_gain_db(12.25e-9), abs=0.05)
    assert figures["theory_gain_db"] == pytest.approx(figures["image_gain_db"], abs=0.05)

    # the windows are the schedule's, moved to the midpoint of the clock's edges
    _, _, zoh, interp, _ = blockbench.image_schedule()
    for mode, window in (("zoh", zoh), ("interp", interp)):
        assert [at * 1e9 for at in found[mode]] == pytest.approx([at + 0.05 for at in window], abs=0.01)


@pytest.mark.parametrize("first, second", [(12.25e-9, 12.75e-9), (12.75e-9, 12.25e-9)])
def test_each_delay_gives_its_own_tau_and_gain(first, second):
    taus, gains = [], []
    for delay in (first, second):
        _, figures = measure(trace(delays=[delay]))
        assert figures["tau_ns"] == pytest.approx(delay * 1e9, abs=0.01)
        assert figures["image_gain_db"] == pytest.approx(spectrum.interp_gain_db(delay), abs=0.05)
        taus.append(figures["tau_ns"])
        gains.append(figures["image_gain_db"])
    assert (taus[1] - taus[0]) * (second - first) > 0
    assert (gains[1] - gains[0]) * (second - first) > 0


@pytest.mark.parametrize("delays", [[12.25e-9, 12.75e-9], [12.75e-9, 12.25e-9]])
def test_unequal_delays_in_either_order_give_their_mean_and_spread(delays):
    _, figures = measure(trace(delays=delays))
    assert figures["tau_ns"] == pytest.approx(12.5, abs=0.01)
    assert figures["tau_spread_ns"] == pytest.approx(0.5, abs=0.01)


def test_swapped_modes_give_a_negative_gain():
    _, figures = measure(trace(swapped=True))
    assert figures["image_gain_db"] == pytest.approx(-spectrum.interp_gain_db(12.25e-9), abs=0.05)


@pytest.mark.parametrize("duty", [0.49, 0.51])
def test_duty_of_the_clock(duty):
    _, figures = measure(trace(duty=duty))
    assert figures["clk_duty_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert figures["tau_ns"] == pytest.approx(25 * (1 - duty), abs=0.01)


# one or two warm-up periods off by a fraction of the clock
@pytest.mark.parametrize("offsets, fails", [
    ({1: 0.015}, True), ({1: -0.015}, True), ({1: 0.005}, False), ({1: -0.005}, False),
    ({1: 0.005, 2: -0.015}, True), ({1: -0.015, 2: 0.005}, True)])
def test_clock_period_off_by_more_than_the_tolerance_fails(offsets, fails):
    rows = trace(periods={k: PERIOD * (1 + offset) for k, offset in offsets.items()})
    worst = max(offsets.values(), key=abs)
    if fails:
        with pytest.raises(image.ImageError, match=rf"a clock period of {25 * (1 + worst):.3f} ns"):
            measure(rows)
    else:
        _, figures = measure(rows)
        assert figures["tau_ns"] == pytest.approx(12.25, abs=0.01)


@pytest.mark.parametrize("margin, fails", [(-0.01e-9, True), (0.01e-9, False), (-20e-9, True)])
def test_trace_cut_short_of_the_interpolated_window_fails(margin, fails):
    # the window ends 200 ns after it starts, 2.5 ns before the 13th rising edge's midpoint
    end = FIRST_RISE + EDGE / 2 + 12 * PERIOD - 2.5e-9 + 200e-9
    rows = trace(stop=end + margin)
    if fails:
        with pytest.raises(image.ImageError, match="does not hold both windows"):
            measure(rows)
    else:
        _, figures = measure(rows)
        assert figures["tau_ns"] == pytest.approx(12.25, abs=0.01)


def test_deck_stop_time_holds_the_interpolated_window(tmp_path, capsys):
    # the kit buffer delays CLK at the pin by about 0.15 ns
    write(tmp_path, trace(stop=blockbench.image_schedule()[-1] * 1e-9, clock_delay=0.15e-9))
    assert image.main([str(tmp_path)]) == 0, capsys.readouterr().err


def test_interp_that_never_rises_fails():
    with pytest.raises(image.ImageError, match="falling edges with INTERP high"):
        measure(trace(interp_at=None))


def test_missing_trace_fails(tmp_path, capsys):
    assert image.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert re.match(rf"image: missing .*{image.TRACE}", err)


@pytest.mark.parametrize("garble, cause", [
    (lambda words: [words[0], words[1] + "x", *words[2:]], "line 10: not 6 numbers"),
    (lambda words: words[:5], "line 10: not 6 numbers")])
def test_garbled_line_fails(tmp_path, capsys, garble, cause):
    lines = write(tmp_path, trace()).read_text().splitlines(keepends=True)
    lines[9] = " ".join(garble(lines[9].split())) + "\n"
    write(tmp_path, "".join(lines))
    assert image.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("image: ") and cause in err


def test_main_prints_every_figure(tmp_path, capsys):
    write(tmp_path, trace())
    assert image.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = [line for line in out if not line.startswith("* ")]
    assert [line.split(" = ")[0] for line in figures] == FIGURES
    for line in figures:
        assert re.fullmatch(r"\w+ = -?[\d.]+(e[-+]\d+)?", line)
        assert math.isfinite(float(line.split(" = ")[1]))
    assert len(out) - len(figures) == 2


def test_swapped_modes_print_their_gain_and_fail_on_tau(tmp_path, capsys):
    write(tmp_path, trace(swapped=True))
    assert image.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    gain = float(re.search(r"^image_gain_db = (\S+)$", out, re.M).group(1))
    assert gain < -10.0
    assert "tau_ns" not in out and "theory_gain_db" not in out
    assert "tau is not measured" in err
