"""Tests of larvix.sizing: the first-cut unit size from the closed form."""
import json
import math
from pathlib import Path

import pytest

from larvix import kit, sizing

SIZING_JSON = Path(__file__).resolve().parents[1] / "designs" / "ampdac" / "sizing.json"


@pytest.fixture(scope="module")
def nmos():
    return kit.mismatch("nmos")


def test_real_kit_cut(nmos):
    res = sizing.size_unit(nmos)
    assert res["cs"] == {"w_um": 1.0, "l_um": 0.6}
    assert res["sw"] == {"w_um": 1.0, "l_um": 0.13}
    expect = math.sqrt((6 * 3.9e-3) ** 2 / 0.6 + 5e-3 ** 2 / 0.6 + (4e-9 / 1e-6) ** 2
                       + (2e-9 / 0.6e-6) ** 2)
    assert res["sigma_u"] == pytest.approx(expect, rel=1e-9)
    assert res["sigma_dnl_lsb"] == pytest.approx(expect * math.sqrt(15.5), rel=1e-9)
    assert sizing.near_plan(res["wl_um2"])


def test_target():
    assert sizing.sigma_target() == pytest.approx(0.5 / (4 * math.sqrt(31 / 2)))


def test_chosen_w_is_smallest(nmos):
    res = sizing.size_unit(nmos)
    w, l, t = res["cs"]["w_um"], res["cs"]["l_um"], res["sigma_u_target"]
    assert sizing.sigma_unit(nmos, w, l) <= t
    assert sizing.sigma_unit(nmos, round(w - 0.1, 6), l) > t


def test_just_past_the_limit(nmos):
    # delvto that puts W = 1.0 um on the target
    t2 = sizing.sigma_target() ** 2
    rest = sum(sizing.terms(dict(nmos, delvto_v_um=0.0), 1.0, 0.6))
    edge = math.sqrt((t2 - rest) * 0.6) / 6.0
    assert sizing.size_unit(dict(nmos, delvto_v_um=edge * (1 - 1e-6)))["cs"]["w_um"] == 1.0
    assert sizing.size_unit(dict(nmos, delvto_v_um=edge * (1 + 1e-6)))["cs"]["w_um"] == 1.1


def test_monotone_in_delvto(nmos):
    ws = [sizing.size_unit(dict(nmos, delvto_v_um=a))["cs"]["w_um"]
          for a in (2e-3, 3.9e-3, 5e-3, 8e-3)]
    assert ws == sorted(ws) and ws[0] < ws[-1]


@pytest.mark.parametrize("g", [0.0, -6.0, float("nan")])
def test_bad_gm_over_id(nmos, g):
    with pytest.raises(ValueError, match="gm_over_id"):
        sizing.size_unit(nmos, gm_over_id=g)


@pytest.mark.parametrize("key", ["delvto_v_um", "factuo_um", "dw_m", "dl_m"])
def test_nan_and_missing_parameter(nmos, key):
    with pytest.raises(ValueError, match=key):
        sizing.size_unit(dict(nmos, **{key: float("nan")}))
    with pytest.raises(ValueError, match=key):
        sizing.size_unit({k: v for k, v in nmos.items() if k != key})
    with pytest.raises(ValueError, match=key):
        sizing.size_unit(dict(nmos, **{key: -1e-3}))


def test_dl_floor(nmos):
    with pytest.raises(ValueError, match="dL/L"):
        sizing.size_unit(dict(nmos, dl_m=0.6e-6 * 0.04))


def test_near_plan():
    assert sizing.near_plan(0.6) and sizing.near_plan(0.85)
    assert not sizing.near_plan(0.35) and not sizing.near_plan(1.0)


def test_json_reproducible(tmp_path, capsys):
    a, b = tmp_path / "a.json", tmp_path / "b.json"
    assert sizing.main(["--out", str(a)]) == 0
    assert sizing.main(["--out", str(b)]) == 0
    assert a.read_bytes() == b.read_bytes()
    doc = json.loads(a.read_text())
    assert doc["generator"] == "larvix.sizing (make size)"
    assert doc["cs"] == {"l_um": 0.6, "w_um": 1.0} and doc["gm_over_id"] == 6.0
    assert doc["kit"]["delvto_v_um"] == 0.0039
    assert "sigma_u <= 3.175 %" in capsys.readouterr().out


def test_committed_json_is_current(tmp_path):
    out = tmp_path / "sizing.json"
    assert sizing.main(["--out", str(out)]) == 0
    assert SIZING_JSON.read_bytes() == out.read_bytes()


def test_cut_far_from_plan_fails(nmos, monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "mismatch", lambda device: dict(nmos, delvto_v_um=8e-3))
    out = tmp_path / "sizing.json"
    assert sizing.main(["--out", str(out)]) == 1
    assert not out.exists()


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


def test_read_unit_gives_the_committed_sizes_and_refuses_bad_files(tmp_path):
    # the one reader of sizing.json
    assert sizing.read_unit() == (1.0, 0.6, 1.0, 0.13)
    with pytest.raises(ValueError, match="missing sizing"):
        sizing.read_unit(tmp_path / "none.json")
    for text in ("{not json", '{"cs": {"w_um": 1.0}}', '{"cs": {"w_um": "x", "l_um": 0.6}, "sw": {}}'):
        bad = tmp_path / "bad.json"
        bad.write_text(text)
        with pytest.raises(ValueError, match="unreadable"):
            sizing.read_unit(bad)
