"""Tests of larvix.spice: batch ngspice with fixed seeds, every figure parsed."""
import pytest

from larvix import kit, spice


def mismatch_deck(seed, extra=""):
    lines = ["* one device with mismatch", f".lib {kit.model_lib()} mos_tt_mismatch"]
    if seed is not None:
        lines.append(f".options seed={seed}")
    lines += ["Vd d 0 0.43", "Vg g 0 0.55", "X1 d g 0 0 sg13_lv_nmos w=1u l=0.6u",
              ".control", "op", "let id = -i(vd)", "print id", extra, ".endc", ".end", ""]
    return "\n".join(lines)


def current(tmp_path, seed, name="a"):
    return spice.run([spice.Deck(name, mismatch_deck(seed), ("id",))], tmp_path)[name]["id"]


def test_same_seed_gives_the_same_current(tmp_path):
    assert current(tmp_path, 7, "a") == current(tmp_path, 7, "b")


def test_two_seeds_give_two_currents(tmp_path):
    first, second = current(tmp_path, 7, "a"), current(tmp_path, 8, "b")
    assert first != second
    assert 10e-6 < first < 30e-6 and 10e-6 < second < 30e-6


def test_a_deck_without_a_seed_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="seed"):
        spice.run([spice.Deck("a", mismatch_deck(None), ("id",))], tmp_path)
    assert not (tmp_path / "a").exists()


def test_two_seeds_in_one_deck_are_refused():
    with pytest.raises(spice.SpiceError, match="exactly one"):
        spice.seed_of(".options seed=1\n.options seed=2\n")
    assert spice.seed_of("* t\n.OPTIONS klu seed=42\n") == 42


def test_a_deck_that_prints_no_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no figure gm"):
        spice.run([spice.Deck("a", mismatch_deck(1), ("id", "gm"))], tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    deck = mismatch_deck(1, "echo width = wide")
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.run([spice.Deck("a", deck, ("id", "width"))], tmp_path)


def test_an_ngspice_error_fails(tmp_path):
    deck = mismatch_deck(1).replace("sg13_lv_nmos", "sg13_lv_nokit")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run([spice.Deck("a", deck, ("id",))], tmp_path)
    assert (tmp_path / "a" / "ngspice.log").is_file()


@pytest.mark.parametrize("output, cause", [("id = 1e-6\nid = 2e-6\n", "printed twice"),
                                           ("id = nan\n", "not finite"),
                                           ("id = inf\n", "not finite"),
                                           ("id 1e-6\n", "no figure id"),
                                           ("", "no figure id")])
def test_parse_refuses_what_is_not_one_finite_number(output, cause):
    with pytest.raises(spice.SpiceError, match=cause):
        spice.parse(output, ("id",), "here")


def test_parse_reads_only_named_figures():
    assert spice.parse("Doing analysis at TEMP = 27.0\nid = 1.5e-05\nx = 2\n", ("id",), "here") == {"id": 1.5e-05}


def test_runs_past_the_bound_and_shared_folders_are_refused(tmp_path):
    decks = [spice.Deck(f"d{k}", mismatch_deck(k), ("id",)) for k in range(3)]
    with pytest.raises(spice.SpiceError, match="bound of 2"):
        spice.run(decks, tmp_path, max_runs=2)
    with pytest.raises(spice.SpiceError, match="share a run folder"):
        spice.run([decks[0], decks[0]], tmp_path)
    assert not any(tmp_path.iterdir())


def test_a_deck_naming_no_figure_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="names no figure"):
        spice.run([spice.Deck("a", mismatch_deck(1), ())], tmp_path)


def test_spiceinit_loads_the_kits_models_by_absolute_path_on_one_thread():
    text = spice.spiceinit()
    assert "set num_threads=1" in text
    models = [line.split("'")[1] for line in text.splitlines() if line.startswith("osdi")]
    assert any(path.endswith("/psp103.osdi") for path in models)
    assert all(path.startswith("/") and "$" not in path for path in models)


def test_spiceinit_without_models_fails(tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").mkdir(parents=True)
    with pytest.raises(spice.SpiceError, match="no OSDI models"):
        spice.spiceinit(pdk_root=str(tmp_path))
    with pytest.raises(kit.KitError, match="does not exist"):
        spice.spiceinit(pdk_root=str(tmp_path / "nokit"))


def test_one_allowed_core_gives_one_worker(monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {3})
    assert spice.workers() == 1
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1, 2})
    assert spice.workers() == 3
