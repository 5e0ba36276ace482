"""Tests of larvix.montecarlo: the decks of the single-device and array Monte Carlo."""
import re

import pytest

from larvix import montecarlo, spice


def test_the_fit_grid_spans_wl_and_aspect_ratio():
    sizes = montecarlo.grid()
    areas = [w * l for w, l in sizes]
    ratios = [w / l for w, l in sizes]
    assert min(areas) <= 0.1 and max(areas) >= 10.0
    assert max(ratios) / min(ratios) >= 30


def test_prediction_arrays_span_30_times_in_wl_with_equal_wl_at_two_ratios():
    areas = {name: w * l for name, (w, l, _) in montecarlo.ARRAYS.items()}
    assert areas["large"] / min(areas.values()) >= 30
    assert areas["narrow"] == pytest.approx(areas["wide"], rel=0.01)
    narrow, wide = montecarlo.ARRAYS["narrow"], montecarlo.ARRAYS["wide"]
    assert narrow[0] / narrow[1] == pytest.approx(0.5, rel=0.02)
    assert wide[0] / wide[1] == pytest.approx(5.0, rel=0.02)


def test_one_matrix_has_15_segments_of_16_and_binary_bits():
    groups = montecarlo.groups()
    assert len(groups) == 255
    assert all(groups.count(f"t{s}") == 16 for s in range(1, 16))
    assert [groups.count(f"b{b}") for b in range(4)] == [1, 2, 4, 8]


def test_every_device_deck_carries_its_seed():
    targets = {device: [1e-6] * len(montecarlo.grid()) for device in ("nmos", "pmos")}
    decks = montecarlo.device_decks(montecarlo.grid(), (5, 6), targets)
    assert [spice.seed_of(deck.text) for deck in decks] == [5, 6]
    assert "mos_tt_mismatch" in decks[0].text
    # each held instance has its loop and a starting point for its gate
    assert decks[0].text.count("Fh_") == decks[0].text.count(".nodeset") == 2 * len(montecarlo.grid())
    nominal = montecarlo.device_decks(montecarlo.grid(), (5, 6))
    assert len(nominal) == 1 and "mos_tt\n" in nominal[0].text


def test_array_deck_puts_every_unit_on_its_own_source():
    deck = montecarlo.array_deck((1.15, 0.69, 1.15), 1001)
    assert spice.seed_of(deck.text) == 1001
    assert len(deck.figures) == 510
    assert len(re.findall(r"^Vu\d+ out o\d+ 0$", deck.text, re.M)) == 510


def test_the_sweep_deck_is_the_same_sample():
    # the same instances in the same order and the same seed draw the same mismatch
    op = montecarlo.array_deck((1.15, 0.69, 1.15), 1001).text
    sweep = montecarlo.sweep_deck((1.15, 0.69, 1.15), 1001).text
    pick = lambda text: [line for line in text.splitlines() if line[:2] in ("Xu", "Vu", "XM")]  # noqa: E731
    assert pick(op) == pick(sweep)
    assert spice.seed_of(sweep) == 1001 and "dc vcode 0 255 1" in sweep


def fake_runs(loop_error):
    """spice.run answering the nominal deck, then mismatch decks whose loops are off by loop_error."""
    count = len(montecarlo.grid())

    def run(decks, folder, jobs=None):
        out = {}
        for deck in decks:
            figures = {}
            for name in deck.figures:
                kind = name.split("_")[0]
                figures[name] = {"i": 1e-5, "gm": 7e-5, "v": 0.55, "loop": 1e-5 * (1 + loop_error)}[kind]
            out[deck.name] = figures
        assert all(len(f) in (4 * count, 6 * count) for f in out.values())
        return out
    return run


def test_device_run_collects_samples(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_runs(0.5e-4))
    data = montecarlo.run_devices(tmp_path, seeds=(1, 2, 3))
    assert len(data["nmos"]["samples_current_a"]) == 3
    assert data["pmos"]["gm_over_id"][0] == pytest.approx(7.0)


def test_a_loop_off_its_current_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_runs(2e-4))
    with pytest.raises(montecarlo.MonteCarloError, match="constant-current loop"):
        montecarlo.run_devices(tmp_path, seeds=(1,))


@pytest.mark.parametrize("argv", [["array"], ["array", "chosen"], ["array", "nokit"],
                                  ["array", "chosen", "--unit", "1,2"]])
def test_an_array_without_a_known_unit_fails(tmp_path, argv):
    assert montecarlo.main(argv + ["--runs", str(tmp_path), "--out", str(tmp_path / "a.json")]) == 1
    assert not (tmp_path / "a.json").exists()
