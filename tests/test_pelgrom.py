"""Tests of larvix.pelgrom: the shared law and its fit."""
import json
import math

import numpy as np
import pytest

from larvix import montecarlo, pelgrom

TRUE = (3.9e-3, 0.6e-3, 0.25e-3)   # A, s_W, s_L in V um


def synthetic(params=TRUE, samples=200, seed=11, scale=None):
    """Sample sigmas of Gaussian draws whose sigma follows the law on the fit grid."""
    rng = np.random.default_rng(seed)
    sizes = montecarlo.grid()
    scale = np.ones(len(sizes)) if scale is None else scale
    sigmas = [np.std(rng.normal(0.0, s * pelgrom.law(params, w, l), samples), ddof=1)
              for (w, l), s in zip(sizes, scale)]
    return sizes, np.array(sigmas)


def test_the_law_is_the_area_root_plus_width_and_length_terms():
    assert pelgrom.law((4e-3, 0, 0), 4.0, 1.0) == pytest.approx(2e-3)
    assert pelgrom.law((0, 1e-3, 0), 2.0, 9.0) == pytest.approx(0.5e-3)
    assert pelgrom.law((0, 0, 1e-3), 9.0, 0.5) == pytest.approx(2e-3)
    assert pelgrom.law((3e-3, 0, 4e-3), 1.0, 1.0) == pytest.approx(5e-3)


def test_synthetic_data_gives_its_coefficient_back_within_5_percent():
    sizes, sigmas = synthetic()
    result = pelgrom.fit(sizes, sigmas, expected=montecarlo.grid())
    assert result.coefficient == pytest.approx(TRUE[0], rel=0.05)
    assert all(0.85 < r < 1.15 for r in result.ratios)


def test_scaled_data_gives_its_coefficient_back_within_5_percent():
    g = np.linspace(6.0, 12.0, len(montecarlo.grid()))
    sizes, sigmas = synthetic(scale=g, seed=12)
    assert pelgrom.fit(sizes, sigmas, g).coefficient == pytest.approx(TRUE[0], rel=0.05)


def test_the_grid_tells_the_two_laws_apart():
    # data that falls as 1/(WL) leaves residuals spread past 1.5 under the area-root law
    sizes, sigmas = synthetic()
    w = np.array([s[0] for s in sizes])
    l = np.array([s[1] for s in sizes])
    ratios = pelgrom.fit(sizes, sigmas / np.sqrt(w * l)).ratios
    assert max(ratios) / min(ratios) > 1.5


def test_one_size_missing_fails():
    sizes, sigmas = synthetic()
    with pytest.raises(pelgrom.PelgromError, match="no data for the size W 0.3 L 0.15"):
        pelgrom.fit(sizes[1:], sigmas[1:], expected=montecarlo.grid())


def test_a_nan_fails():
    sizes, sigmas = synthetic()
    sigmas[3] = math.nan
    with pytest.raises(pelgrom.PelgromError, match="NaN"):
        pelgrom.fit(sizes, sigmas)


@pytest.mark.parametrize("bad", [0.0, -1e-3])
def test_a_sigma_not_positive_fails(bad):
    sizes, sigmas = synthetic()
    sigmas[0] = bad
    with pytest.raises(pelgrom.PelgromError, match="not positive"):
        pelgrom.fit(sizes, sigmas)


def test_too_few_sizes_or_unequal_lengths_fail():
    sizes, sigmas = synthetic()
    with pytest.raises(pelgrom.PelgromError, match="cannot fix"):
        pelgrom.fit(sizes[:3], sigmas[:3])
    with pytest.raises(pelgrom.PelgromError, match="differ in length"):
        pelgrom.fit(sizes, sigmas[:-1])


def test_spread_needs_200_samples_and_finite_ones():
    rng = np.random.default_rng(3)
    table = rng.normal(1.0, 0.01, (200, 2))
    assert pelgrom.spread(table, relative=True) == pytest.approx([0.01, 0.01], rel=0.15)
    with pytest.raises(pelgrom.PelgromError, match="199 samples"):
        pelgrom.spread(table[:199], relative=True)
    table[5, 1] = math.inf
    with pytest.raises(pelgrom.PelgromError, match="NaN or infinite"):
        pelgrom.spread(table, relative=False)


def fake_fit(coefficient):
    return pelgrom.Fit(coefficient, 0.0, 0.0, [1.0] * 12)


@pytest.mark.parametrize("ratio, agree", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_a_vt_just_past_15_percent_of_the_kit_fails(ratio, agree):
    result = {"gate": fake_fit(3.9e-3 * ratio), "current": fake_fit(3.9e-3), "sizes": montecarlo.grid(),
              "gm_over_id": [7.0] * 12, "sigma_vgs_v": [1e-3] * 12, "sigma_current": [1e-2] * 12}
    lines, ok = pelgrom.report(result, "nmos", 3.9e-3)
    assert ok is agree
    assert f"ratio {ratio:.3f}" in lines[-1]


def test_printed_fit_terms_are_the_fits_own():
    result = {"gate": pelgrom.Fit(3.9e-3, 0.5e-3, 0.2e-3, [1.0] * 12),
              "current": pelgrom.Fit(3.1e-3, 0.7e-3, 0.3e-3, [1.0] * 12), "sizes": montecarlo.grid(),
              "gm_over_id": [7.0] * 12, "sigma_vgs_v": [1e-3] * 12, "sigma_current": [1e-2] * 12}
    lines, _ = pelgrom.report(result, "nmos", 3.9e-3)
    gate = next(line for line in lines if "gate fit" in line)
    current = next(line for line in lines if "current fit" in line)
    assert "A_VT 3.900 mV um, s_W 0.500 mV um, s_L 0.200 mV um" in gate
    assert "A 3.100 mV um, s_W 0.700 mV um, s_L 0.300 mV um" in current


def device_data(path, drop=None):
    """A devices file of synthetic draws with the kit's A_VT, in larvix.montecarlo's form."""
    rng = np.random.default_rng(5)
    sizes = montecarlo.grid()
    data = {"sizes": [list(s) for s in sizes]}
    for device, a in (("nmos", 3.9e-3), ("pmos", 2.2e-3)):
        law = np.array([pelgrom.law((a, 0.5e-3, 0.2e-3), w, l) for w, l in sizes])
        vgs = 0.55 + rng.normal(0.0, 1.0, (200, len(sizes))) * law
        current = 1e-5 * (1 + 7.0 * rng.normal(0.0, 1.0, (200, len(sizes))) * law)
        data[device] = {"gm_over_id": [7.0] * len(sizes), "samples_vgs_v": vgs.tolist(),
                        "samples_current_a": current.tolist()}
    if drop:
        del data["nmos"][drop]
    path.write_text(json.dumps(data))
    return path


def test_main_prints_a_vt_beside_the_kit(tmp_path, capsys):
    assert pelgrom.main([str(device_data(tmp_path / "d.json"))]) == 0
    out = capsys.readouterr().out
    assert "nmos A_VT fitted" in out and "kit delvto 3.900 mV um" in out
    assert "pmos A_VT fitted" in out and "kit delvto 2.200 mV um" in out


@pytest.mark.parametrize("make", [lambda p: p / "none.json",
                                  lambda p: (p / "g.json").write_text("{not json") and p / "g.json",
                                  lambda p: device_data(p / "d.json", drop="samples_vgs_v")])
def test_main_fails_on_missing_or_garbled_data(tmp_path, capsys, make):
    assert pelgrom.main([str(make(tmp_path))]) == 1
