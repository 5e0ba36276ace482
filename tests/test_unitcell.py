"""Tests of larvix.unitcell: the unit's nominal operating points."""
from pathlib import Path

import pytest

from larvix import sizing, spice, unitcell

ROOT = Path(__file__).resolve().parents[1]


def test_the_first_cut_unit_matches_its_bench(tmp_path):
    # the unit bench at tt and 1.08 V gave 18.95 uA, gm/ID 6.97 /V and a CS margin of
    # 0.185 V on the extracted 1.0/0.6 um unit ("ampdac_unit: the DAC's unit cell")
    point = unitcell.operating_points([(1.0, 0.6, 1.0)], tmp_path)[0]
    assert point["current_a"] == pytest.approx(18.95e-6, rel=0.01)
    assert point["gm_over_id"] == pytest.approx(6.97, rel=0.01)
    assert point["cs_margin_v"] == pytest.approx(0.185, abs=0.005)
    assert point["sw_margin_v"] == pytest.approx(0.463, abs=0.005)


def test_figures_follow_the_units_order(tmp_path):
    small, large = unitcell.operating_points([(1.0, 0.6, 1.0), (2.0, 0.6, 2.0)], tmp_path / "a")
    assert 1.9 < large["current_a"] / small["current_a"] < 2.2
    assert unitcell.operating_points([(2.0, 0.6, 2.0), (1.0, 0.6, 1.0)], tmp_path / "b") == [large, small]


def test_a_current_source_that_is_off_fails(monkeypatch, tmp_path):
    def run(decks, folder, jobs=None):
        return {"nominal": {name: 0.0 if name.startswith("ids") else 1.0 for name in decks[0].figures}}
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(unitcell.UnitError, match="off"):
        unitcell.operating_points([(1.0, 0.6, 1.0)], tmp_path)


def test_the_deck_has_a_seed_and_a_print_a_figure():
    deck = unitcell.operating_deck([(1.0, 0.6, 1.0), (1.15, 0.69, 1.15)], "mos_ff", 1.32, -40)
    assert spice.seed_of(deck.text) == 1
    assert ".temp -40" in deck.text and "mos_ff" in deck.text and "Vout out 0 1.32" in deck.text
    assert all(f"print {name}\n" in deck.text for name in deck.figures)
    assert len(deck.figures) == 2 * len(unitcell.FIGURES)


def test_the_subcircuit_is_the_units_netlist():
    # the Monte Carlo decks draw the unit as unitcell.subckt writes it, so it must stay the
    # circuit that xschem netlists from the unit's schematic
    netlist = (ROOT / "designs" / "ampdac" / "netlist" / "ampdac_unit.spice").read_text().splitlines()
    w, l, switch_w, switch_l = sizing.read_unit()
    assert switch_l == unitcell.SWITCH_L_UM
    ours = unitcell.subckt("ampdac_unit", w, l, switch_w)
    assert [line for line in netlist if line[:1] in ("X", ".") and line != ".end"] == ours
