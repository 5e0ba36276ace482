"""Tests of the static bench's post script (larvix.linearity)."""
import math
import re
import shutil
import subprocess
import sys

import pytest

from larvix import linearity as lin

# a .dc sweep of one extracted matrix at tt, 1.2 V
FIXTURE = "tests/data/static_iout_tt.txt"
NAMES = ("dnl_lsb", "inl_lsb", "min_step_lsb", "lsb_ua", "full_scale_ma", "dnl_128",
         "worst_dnl_code", "worst_inl_code")


def ramp(steps=None):
    """Currents summed from steps of 1, with some steps replaced by code."""
    steps = steps or {}
    currents = [0.0]
    for k in range(1, 256):
        currents.append(currents[-1] + steps.get(k, 1.0))
    return currents


def bowed(peaks):
    """Ramp plus tent-shaped INL bows, 20 codes wide each side, by peak code."""
    return [k + sum(h * max(0.0, 1 - abs(k - c) / 20) for c, h in peaks.items())
            for k in range(256)]


def sweep_file(folder, lines):
    path = folder / "static_iout.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def fixture_lines():
    return open(FIXTURE).read().splitlines()


def test_ideal_ramp():
    fig = lin.figures(ramp())
    assert fig["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert fig["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert fig["min_step_lsb"] == pytest.approx(1)


def test_half_lsb_short_step():
    assert 0.5 < lin.figures(ramp({100: 0.49}))["dnl_lsb"] < 0.52
    assert 0.48 < lin.figures(ramp({100: 0.51}))["dnl_lsb"] < 0.5


def test_short_step_first_or_last():
    first, last = lin.figures(ramp({1: 0.4})), lin.figures(ramp({255: 0.4}))
    assert first["dnl_lsb"] == pytest.approx(last["dnl_lsb"])
    assert (first["worst_dnl_code"], last["worst_dnl_code"]) == (1, 255)
    assert lin.figures(ramp({128: 0.4}))["dnl_128"] == pytest.approx(-last["dnl_lsb"])


@pytest.mark.parametrize("big, small", [(1, 255), (255, 1)])
def test_worst_dnl_in_either_order(big, small):
    # a long step and a shorter miss, span 255 + 0.6 - 0.3
    fig = lin.figures(ramp({big: 1.6, small: 0.7}))
    assert fig["worst_dnl_code"] == big
    assert fig["dnl_lsb"] == pytest.approx(1.6 * 255 / 255.3 - 1)


@pytest.mark.parametrize("big, small", [(30, 220), (220, 30)])
def test_worst_inl_in_either_order(big, small):
    fig = lin.figures(bowed({big: -0.4, small: 0.3}))
    assert fig["inl_lsb"] == pytest.approx(0.4)
    assert fig["worst_inl_code"] == big


def test_falling_step_is_negative():
    fig = lin.figures(ramp({60: -0.2}))
    assert fig["min_step_lsb"] < 0
    assert fig["worst_dnl_code"] == 60


def test_falling_first_step_is_negative():
    # code 1 is 1.2 LSB low, so the first step falls and the second is long
    fig = lin.figures(ramp({1: -0.2, 2: 2.2}))
    assert fig["min_step_lsb"] == pytest.approx(-0.2)


def test_inl_bow_by_hand():
    # I_k = k + a k (255 - k): ends at 0 and 255, so LSB = 1 and INL_k = a k (255 - k)
    a = 1e-4
    fig = lin.figures([k + a * k * (255 - k) for k in range(256)])
    assert fig["inl_lsb"] == pytest.approx(a * 127 * 128)
    assert fig["worst_inl_code"] in (127, 128)
    assert fig["dnl_128"] == pytest.approx(a * (255 - 2 * 128 + 1))


@pytest.mark.parametrize("count", [255, 257])
def test_wrong_count_fails(count):
    with pytest.raises(lin.LinearityError, match=f"{count} currents"):
        lin.figures([float(k) for k in range(count)])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_nonfinite_fails(bad):
    currents = ramp()
    currents[77] = bad
    with pytest.raises(lin.LinearityError, match="NaN or infinite"):
        lin.figures(currents)


def test_zero_or_falling_span_fails():
    with pytest.raises(lin.LinearityError, match="zero span"):
        lin.figures([1e-3] * 256)
    with pytest.raises(lin.LinearityError, match="swapped"):
        lin.figures(ramp()[::-1])


def test_read_fixture():
    currents = lin.read_sweep(FIXTURE)
    assert len(currents) == 256
    assert currents[255] == pytest.approx(4.9928766415e-03)


def test_read_bad_files_fail(tmp_path):
    lines = fixture_lines()
    garbled = lines[:9] + ["9.0000000000e+00 1.7e-04x"] + lines[10:]
    cases = [(garbled, "line 10: not two numbers"),
             (lines[:255], "255 codes"),
             (lines[:3] + [lines[4], lines[3]] + lines[5:], "line 4: code 4, expected 3"),
             (lines[:9] + ["9.0 nan"] + lines[10:], "line 10: not finite")]
    for case, cause in cases:
        with pytest.raises(lin.LinearityError, match=cause):
            lin.read_sweep(sweep_file(tmp_path, case))
    with pytest.raises(lin.LinearityError, match="missing"):
        lin.read_sweep(tmp_path / "absent.txt")


def test_main_prints_each_figure_once(tmp_path, capsys):
    shutil.copy(FIXTURE, tmp_path / "static_iout.txt")
    assert lin.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in out] == list(NAMES)
    for line in out:
        assert re.fullmatch(r"\w+ = -?[\d.]+(e[-+]\d+)?", line)


def test_main_on_an_empty_folder_fails(tmp_path, capsys):
    assert lin.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("linearity: missing")


def test_module_reads_signoff_dir(tmp_path):
    shutil.copy(FIXTURE, tmp_path / "static_iout.txt")
    run = subprocess.run([sys.executable, "-m", "larvix.linearity"], capture_output=True,
                         text=True, env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": "."})
    assert run.returncode == 0, run.stderr
    assert "worst_inl_code = " in run.stdout


def test_fixture_figures_are_sensible():
    fig = lin.figures(lin.read_sweep(FIXTURE))
    assert fig["lsb_ua"] == pytest.approx(19.58, abs=0.01)
    assert fig["full_scale_ma"] == pytest.approx(4.99, abs=0.01)
    assert fig["dnl_lsb"] < 0.01
    assert isinstance(fig["worst_dnl_code"], int) and isinstance(fig["worst_inl_code"], int)


def test_dnl_of_a_mismatch_sample_agrees_with_ngspice_meas():
    # Sample 13 of the signoff run at 7fb2dab (tt, 1.08 V): the sweep's file, and the currents
    # and the DNL into code 128 that the deck's own `meas` lines printed from the same run.
    currents = lin.read_sweep("tests/data/static_iout_sample13.txt")
    meas = {}
    for line in open("tests/data/static_meas_sample13.txt"):
        name, value = line.split("=")
        meas[name.strip()] = float(value)
    assert lin.figures(currents)["dnl_128"] == pytest.approx(meas["dnl_128_meas"], abs=1e-4)
    # the meas currents are the same points of the sweep, sense swapped
    assert -meas["i128"] == pytest.approx(currents[128], rel=1e-5)
    assert -meas["i127"] == pytest.approx(currents[127], rel=1e-5)
    # by the definition, from the meas currents alone
    lsb = (meas["i255"] - meas["i0"]) / 255
    assert (meas["i128"] - meas["i127"]) / lsb - 1 == pytest.approx(meas["dnl_128_meas"], abs=1e-6)
