"""Tests of the IR check (larvix.ircheck)."""
import pytest

from larvix import ircheck


def test_hand_inl_closed_form():
    # 255 / 4 x 7 /V x 15 mA x 20 mOhm
    assert ircheck.hand_inl(7.0, 15e-3, 20e-3) == pytest.approx(63.75 * 7 * 15e-3 * 20e-3)
    assert ircheck.hand_inl(7.0, 15e-3, 20e-3) == pytest.approx(0.13388, rel=1e-4)


@pytest.mark.parametrize("hand, extracted, agree", [
    (0.10, 0.199, True), (0.10, 0.201, False),     # extracted above hand
    (0.199, 0.10, True), (0.201, 0.10, False),     # hand above extracted
])
def test_factor_of_two_in_both_orders(hand, extracted, agree):
    assert ircheck.compare(hand, extracted)[1] is agree


def test_zero_hand_does_not_agree():
    assert ircheck.compare(0.0, 0.05)[1] is False


def log(tmp_path, text, name="post.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_figures_read(tmp_path):
    path = log(tmp_path, "dnl_lsb = 0.01\ninl_lsb = 0.09\nfull_scale_ma = 15.3\n")
    assert ircheck.read_figures(path, ["inl_lsb", "full_scale_ma"]) == {"inl_lsb": 0.09, "full_scale_ma": 15.3}


@pytest.mark.parametrize("text, cause", [
    ("inl_lsb = 0.09\n", "no figure full_scale_ma"),
    ("inl_lsb = 0.0x9\nfull_scale_ma = 15\n", "unparsed"),
    ("inl_lsb = 0.09\ninl_lsb = 0.1\nfull_scale_ma = 15\n", "twice"),
])
def test_bad_logs_fail(tmp_path, text, cause):
    with pytest.raises(ircheck.IRCheckError, match=cause):
        ircheck.read_figures(log(tmp_path, text), ["inl_lsb", "full_scale_ma"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(ircheck.IRCheckError, match="missing"):
        ircheck.read_figures(tmp_path / "post.log", ["inl_lsb"])


def test_main_fails_without_runs(tmp_path, capsys):
    assert ircheck.main(["--netlist", str(tmp_path / "none.spice"), "--runs", str(tmp_path)]) == 1
    assert "ir check: FAIL" in capsys.readouterr().out


HAND = ircheck.hand_inl(7.0, 15e-3, 0.02)


def run_folder(tmp_path, extracted_inl):
    """A star netlist whose shared VSS stem is 20 mOhm, and the two post logs main reads."""
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join([
        ".subckt core OUT RF VSS",
        *(f"X{k} m{k} RF VSS__t{k} VSS sg13_lv_nmos w=1u l=0.6u" for k in range(3)),
        "Rw9 VSS VSS__hub 0.02",
        *(f"Rw{k} VSS__hub VSS__t{k} 1" for k in range(3)),
        ".ends core", ""]))
    for bench, text in (("unit", "cs_gm_over_id = 7.0\n"),
                        ("static", f"inl_lsb = {extracted_inl!r}\nfull_scale_ma = 15.0\n")):
        (tmp_path / bench / "ff_1v32_m40").mkdir(parents=True)
        (tmp_path / bench / "ff_1v32_m40" / "post.log").write_text(text)
    return ["--netlist", str(netlist), "--runs", str(tmp_path)]


@pytest.mark.parametrize("factor, verdict", [(2.1, 1), (1.9, 0), (1 / 2.1, 1), (1 / 1.9, 0)])
def test_main_verdict_on_the_factor(tmp_path, capsys, monkeypatch, factor, verdict):
    monkeypatch.setattr(ircheck.sizing, "read_unit", lambda: (1.15, 0.6, 0.5, 0.13))
    assert ircheck.main(run_folder(tmp_path, factor * HAND)) == verdict
    out = capsys.readouterr().out
    assert f"| {HAND:.4f} LSB | {factor * HAND:.4f} LSB | {factor:.2f} |" in out
    assert ("ir check: FAIL" in out) is bool(verdict)
    assert ("ir check: pass" in out) is not bool(verdict)
