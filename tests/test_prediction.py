"""Tests of larvix.prediction: the pairs of the prediction test and their factor of 1.5."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from larvix import linearity, montecarlo, pelgrom, prediction, sizing

DATA = Path(__file__).resolve().parent / "data"
GROUPS = montecarlo.groups() * montecarlo.MATRICES
LAW = (3.9e-3, 0.5e-3, 0.2e-3)   # A, s_W, s_L in V um
G = 7.0


def test_ideal_units_give_a_straight_curve():
    currents = prediction.curve([1.0] * len(GROUPS), GROUPS)
    assert currents == [2.0 * code for code in range(256)]
    assert prediction.carry_dnl(currents) == pytest.approx([0.0] * 15)


def test_a_segment_one_unit_short_shows_at_its_carry():
    units = [1.0] * len(GROUPS)
    units[GROUPS.index("t8")] = 0.0
    dnl = prediction.carry_dnl(prediction.curve(units, GROUPS))
    lsb = (len(GROUPS) - 1) / 255
    assert dnl[7] == pytest.approx(1 / lsb - 1)
    assert all(abs(d) < 1e-2 for k, d in enumerate(dnl) if k != 7)


def test_units_of_other_groups_are_refused():
    with pytest.raises(prediction.PredictionError, match="15 segments and 4 bits"):
        prediction.curve([1.0] * 10, ["t1"] * 10)


def array(sigma_u, samples=40, seed=3, unit=(1.15, 0.69, 1.15)):
    rng = np.random.default_rng(seed)
    table = 2e-5 * (1 + sigma_u * rng.normal(0.0, 1.0, (samples, len(GROUPS))))
    return {"samples_current_a": table.tolist(), "groups": GROUPS, "unit_um": list(unit), "gm_over_id": G}


def test_array_monte_carlo_agrees_with_the_closed_form_of_the_carry():
    # the predicted spread sigma_u sqrt(31/2), against a numpy Monte Carlo of 400 arrays
    figures = prediction.array_figures(array(0.03, samples=400))
    assert figures["sigma_u"] == pytest.approx(0.03, rel=0.02)
    assert figures["dnl_spread"] == pytest.approx(0.03 * math.sqrt(31 / 2), rel=0.05)


def test_mid_code_inl_agrees_with_the_sizings_closed_form():
    # the sizing's INL at 3 sigma rests on sizing.INL_SPREAD, checked here on 400 numpy arrays
    rng = np.random.default_rng(8)
    inl = [linearity.curves(prediction.curve(list(1 + 0.03 * rng.normal(0, 1, len(GROUPS))), GROUPS))[2][128]
           for _ in range(400)]
    assert np.std(inl, ddof=1) == pytest.approx(0.03 * sizing.INL_SPREAD, rel=0.1)


@pytest.mark.parametrize("ratio, miss", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True)])
def test_a_pair_just_past_the_factor_fails_either_way(ratio, miss):
    rows = [("chosen", "unit sigma(I)/I (%)", 3.0 * ratio, 3.0), ("wide", "unit sigma(I)/I (%)", 3.0, 3.0)]
    assert prediction.judge(rows) == (rows[:1] if miss else [])
    swapped = [(name, what, measured, guess) for name, what, guess, measured in rows]
    assert prediction.judge(swapped) == (swapped[:1] if miss else [])


def corrupt(data, how):
    if how == "missing":
        del data["gm_over_id"]
    elif how == "nan":
        data["samples_current_a"][2][5] = math.nan
    elif how == "short":
        data["samples_current_a"] = [row[:-1] for row in data["samples_current_a"]]
    elif how == "negative":
        data["samples_current_a"][0][0] = -1e-6
    return data


@pytest.mark.parametrize("how", ["missing", "nan", "short", "negative"])
def test_garbled_array_data_fails(how):
    with pytest.raises(prediction.PredictionError):
        prediction.array_figures(corrupt(array(0.03), how))


def synthetic_project(folder):
    """Devices and arrays drawn in numpy with the law, in larvix.montecarlo's form."""
    rng = np.random.default_rng(9)
    sizes = montecarlo.grid()
    law = np.array([pelgrom.law(LAW, w, l) for w, l in sizes])
    devices = {"sizes": [list(s) for s in sizes]}
    for device in ("nmos", "pmos"):
        devices[device] = {"gm_over_id": [G] * len(sizes),
                           "samples_vgs_v": (0.55 + law * rng.normal(0, 1, (200, len(sizes)))).tolist(),
                           "samples_current_a": (1e-5 * (1 + G * law * rng.normal(0, 1, (200, len(sizes))))).tolist()}
    (folder / "devices.json").write_text(json.dumps(devices))
    units = dict(montecarlo.ARRAYS, chosen=(1.15, 0.69, 1.15))
    for k, (name, unit) in enumerate(units.items()):
        sigma_u = G * pelgrom.law(LAW, unit[0], unit[1])
        (folder / f"array_{name}.json").write_text(json.dumps(array(sigma_u, seed=20 + k, unit=unit)))
    return ["check", "--devices", str(folder / "devices.json"), "--arrays", str(folder)]


def test_check_passes_on_data_of_the_law(tmp_path, capsys):
    assert prediction.main(synthetic_project(tmp_path)) == 0
    out = capsys.readouterr().out
    assert "pairs: pass: all 9 within a factor 1.5" in out
    # the faults check reads this word as the catch, so a pass never prints it
    assert "prediction" not in out.lower()


def test_check_fails_under_the_area_law_without_the_root(tmp_path, capsys, monkeypatch):
    args = synthetic_project(tmp_path)
    monkeypatch.setattr(pelgrom, "area_term", lambda a, w, l: a / (w * l))
    assert prediction.main(args) == 1
    assert "prediction: FAIL: chosen, A x gm/ID" in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["devices.json", "array_large.json", "array_chosen.json"])
def test_check_fails_on_a_missing_file(tmp_path, capsys, missing):
    args = synthetic_project(tmp_path)
    (tmp_path / missing).unlink()
    assert prediction.main(args) == 1
    assert "prediction: FAIL" in capsys.readouterr().out


def signoff_run(folder, spreads, whole=True):
    """A sign-off folder with sample sweeps of the static bench."""
    rng = np.random.default_rng(4)
    for k, sigma_u in enumerate(spreads, 1):
        units = 2e-5 * (1 + sigma_u * rng.normal(0, 1, len(GROUPS)))
        run = folder / "spec" / "static" / f"tt_vdd_1.08_sample_{k}"
        run.mkdir(parents=True)
        currents = prediction.curve(list(units), GROUPS)
        (run / linearity.SWEEP).write_text("".join(f" {c:.6e}  {i:.12e}\n" for c, i in enumerate(currents)))
    corner = folder / "spec" / "static" / "tt"
    corner.mkdir(parents=True)
    (corner / linearity.SWEEP).write_text("".join(f" {c}  {2e-5 * c:.6e}\n" for c in range(256)))
    if whole:
        (folder / "report.json").write_text("{}")
    return folder


def test_extracted_samples_are_read_only_from_a_whole_run(tmp_path):
    assert prediction.extracted_spread(signoff_run(tmp_path / "part", [0.03] * 4, whole=False)) is None
    corners_only = tmp_path / "corners"
    signoff_run(corners_only, [])
    with pytest.raises(linearity.LinearityError, match="lacks corner runs or sample runs"):
        prediction.extracted_spread(corners_only)
    spread, count = prediction.extracted_spread(signoff_run(tmp_path / "whole", [0.03] * 40))
    assert count == 40
    assert spread == pytest.approx(0.03 * math.sqrt(31 / 2), rel=0.25)


def test_extracted_samples_join_the_pairs(tmp_path, capsys):
    args = synthetic_project(tmp_path)
    run = signoff_run(tmp_path / "signoff", [0.2] * 40)
    assert prediction.main(args + ["--signoff", str(run)]) == 1
    out = capsys.readouterr().out
    assert "prediction: FAIL: chosen, extracted core (40 sign-off samples)" in out


def column(name):
    return [float(line) for line in (DATA / name).read_text().splitlines() if not line.startswith("#")]


def test_the_sum_of_one_samples_units_matches_its_sweep():
    # sample 1001 of the chosen array, from `make prediction-sweep` (tests/data)
    units = column("prediction_units_seed1001.txt")
    sweep = column("prediction_sweep_seed1001.txt")
    worst, dnl_summed, dnl_swept = prediction.compare_sweep(units, GROUPS, sweep)
    assert worst < prediction.SWEEP_TOLERANCE
    assert dnl_summed == pytest.approx(dnl_swept, abs=1e-4)
    assert abs(dnl_summed) > 1e-3
