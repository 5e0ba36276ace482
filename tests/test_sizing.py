"""Tests of larvix.sizing: the unit size from the fitted law against the rows."""
import json
import math
from pathlib import Path

import pytest

from larvix import kit, pelgrom, sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING_JSON = ROOT / "designs" / "ampdac" / "sizing.json"
DEVICES_JSON = ROOT / "build" / "montecarlo" / "devices.json"


@pytest.fixture(scope="module")
def nmos():
    return kit.mismatch("nmos")


def test_kit_closed_form(nmos):
    expect = math.sqrt((6 * 3.9e-3) ** 2 / 0.6 + 5e-3 ** 2 / 0.6 + (4e-9 / 1e-6) ** 2 + (2e-9 / 0.6e-6) ** 2)
    assert sizing.kit_sigma(nmos, 1.0, 0.6, 6.0) == pytest.approx(expect, rel=1e-12)


def test_fitted_sigma_is_gm_over_id_times_the_law():
    fit = pelgrom.Fit(3.9e-3, 0.0, 0.0, [])
    assert sizing.sigma_unit(fit, 1.0, 0.25, 7.0) == pytest.approx(7.0 * 3.9e-3 / 0.5)


@pytest.mark.parametrize("key", ["delvto_v_um", "factuo_um", "dw_m", "dl_m"])
def test_nan_missing_and_negative_kit_parameters_fail(nmos, key):
    for params in (dict(nmos, **{key: float("nan")}), {k: v for k, v in nmos.items() if k != key},
                   dict(nmos, **{key: -1e-3})):
        with pytest.raises(ValueError, match=key):
            sizing.kit_sigma(params, 1.0, 0.6, 7.0)


@pytest.mark.parametrize("g", [0.0, -6.0, float("nan")])
def test_bad_gm_over_id_fails(nmos, g):
    with pytest.raises(ValueError, match="gm_over_id"):
        sizing.kit_sigma(nmos, 1.0, 0.6, g)


BOUNDS = {"dnl": 0.5, "inl": 1.0, "area": 20000.0, "monotonic": 0.0, "margin": 0.05,
          "switch_margin": 0.05, "unit_current": 40e-6}


def point(**change):
    good = {"scale": 1.15, "w_um": 1.15, "l_um": 0.69, "sigma_u": 0.03, "ir_inl_lsb": 0.2, "margin_v": 0.17,
            "switch_margin_v": 0.43, "max_current_a": 32e-6, "area_um2": 11573.0}
    return dict(good, **change)


def sigma_for(sigmas, limit=0.5):
    """sigma_u that puts the worst DNL step at limit / sigmas."""
    return limit / (sigmas * math.sqrt(31 / 2))


def test_a_point_inside_every_limit_passes():
    assert sizing.judge(point(), BOUNDS)[1] == []


@pytest.mark.parametrize("change, bounds, miss", [
    ({"sigma_u": sigma_for(3.99)}, {}, "DNL at 3.99 sigma"),
    ({"sigma_u": sigma_for(5.99, 1.0)}, {"dnl": 1.0}, "monotonicity at 5.99 sigma"),
    ({"ir_inl_lsb": 1.001 - 3 * sizing.INL_SPREAD * 0.03}, {}, "INL 1.001 LSB at 3 sigma"),
    ({"margin_v": 0.049}, {}, "headroom 0.049 V"),
    ({"switch_margin_v": 0.049}, {}, "headroom 0.049 V"),
    ({"max_current_a": 40.01e-6}, {}, "unit current 40.01 uA"),
    ({"area_um2": 20001.0}, {}, "core area 20001 um2")])
def test_just_past_each_limit_fails(change, bounds, miss):
    assert sizing.judge(point(**change), dict(BOUNDS, **bounds))[1] == [miss]


@pytest.mark.parametrize("change, bounds", [
    ({"sigma_u": sigma_for(4.01)}, {}),
    ({"sigma_u": sigma_for(6.01, 1.0)}, {"dnl": 1.0}),
    ({"ir_inl_lsb": 0.999 - 3 * sizing.INL_SPREAD * 0.03}, {}),
    ({"margin_v": 0.051, "switch_margin_v": 0.051}, {}),
    ({"max_current_a": 39.99e-6}, {}),
    ({"area_um2": 19999.0}, {})])
def test_just_inside_each_limit_passes(change, bounds):
    assert sizing.judge(point(**change), dict(BOUNDS, **bounds))[1] == []


def test_the_smallest_passing_candidate_is_chosen():
    small = point(scale=1.1, sigma_u=sigma_for(3.9))
    middle = point(scale=1.15, sigma_u=sigma_for(4.1))
    large = point(scale=1.2, sigma_u=sigma_for(4.3))
    assert sizing.choose([small, middle, large], BOUNDS)["scale"] == 1.15
    assert sizing.choose([middle, large], BOUNDS)["scale"] == 1.15


def test_no_passing_candidate_fails_with_the_last_misses():
    with pytest.raises(sizing.SizingError, match="DNL at 3.90 sigma"):
        sizing.choose([point(sigma_u=sigma_for(3.5)), point(sigma_u=sigma_for(3.9))], BOUNDS)


@pytest.mark.parametrize("ratio, ok", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_fit_just_past_1_5_of_the_kit_fails(ratio, ok):
    candidate = {"sigma_u": 0.03 * ratio, "sigma_u_kit": 0.03}
    if ok:
        assert sizing.check_against_kit(candidate) == pytest.approx(ratio)
    else:
        with pytest.raises(sizing.SizingError, match="closed form"):
            sizing.check_against_kit(candidate)


def test_core_area_estimate_is_the_drawn_core_at_the_first_cut():
    assert sizing.core_area(1.0, 0.6) == pytest.approx(10729)
    assert sizing.core_area(1.15, 0.69) == pytest.approx(10729 * 3.39 * 3.15 / (3.30 * 3.00))


def test_rows_and_corners_are_the_specifications():
    bounds = sizing.limits()
    assert (bounds["dnl"], bounds["inl"], bounds["area"], bounds["monotonic"]) == (0.5, 1.0, 20000.0, 0.0)
    assert (bounds["margin"], bounds["unit_current"]) == (0.05, pytest.approx(40e-6))
    assert [c[1] for c in sizing.corners()] == ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"]


def test_dnl_limit_is_the_specifications(tmp_path):
    assert sizing.spec_max("dnl") == 0.5
    assert sizing.DNL_LIMIT_LSB == sizing.spec_max("dnl")
    with pytest.raises(ValueError, match="no \\[\\[spec\\]\\] row nodnl"):
        sizing.spec_max("nodnl")
    with pytest.raises(ValueError, match="cannot read"):
        sizing.spec_max("dnl", tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[[spec]\nname = ")
    with pytest.raises(ValueError, match="cannot read"):
        sizing.spec_max("dnl", bad)


def test_committed_json_is_what_make_size_writes(tmp_path, capsys):
    # needs the single-device Monte Carlo of `make pelgrom`, which `make test` builds first
    out = tmp_path / "sizing.json"
    assert sizing.main(["--data", str(DEVICES_JSON), "--out", str(out)]) == 0
    assert SIZING_JSON.read_bytes() == out.read_bytes()
    doc = json.loads(out.read_text())
    assert doc["generator"] == "larvix.sizing (make size)"
    assert doc["dnl_sigmas"] >= 4.0
    assert "sigma_u <= 3.175 %" in capsys.readouterr().out


def test_missing_monte_carlo_data_fails(tmp_path):
    out = tmp_path / "sizing.json"
    assert sizing.main(["--data", str(tmp_path / "none.json"), "--out", str(out)]) == 1
    assert not out.exists()


def test_read_unit_gives_the_committed_sizes_and_refuses_bad_files(tmp_path, capsys):
    # the one reader of sizing.json
    assert sizing.read_unit() == (1.15, 0.69, 1.15, 0.13)
    assert sizing.main(["--unit"]) == 0
    assert capsys.readouterr().out == "1.15,0.69,1.15\n"
    with pytest.raises(ValueError, match="missing sizing"):
        sizing.read_unit(tmp_path / "none.json")
    for text in ("{not json", '{"cs": {"w_um": 1.0}}', '{"cs": {"w_um": "x", "l_um": 0.6}, "sw": {}}'):
        bad = tmp_path / "bad.json"
        bad.write_text(text)
        with pytest.raises(ValueError, match="unreadable"):
            sizing.read_unit(bad)
