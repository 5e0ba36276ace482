"""Tests of the bank clock arrival (larvix.bank_clocks) on synthetic timer reports."""
import json

import pytest

from larvix import bank_clocks


def report(code=0.70, bank_a=0.71, bank_b=0.69, fall=12.5, edge_b=None, extra="", end=True):
    """A timer report: late and early arrival 0.04 ns either side of each given latency."""
    edge_b = fall if edge_b is None else edge_b
    lines = ["period 25.000000", f"fall {fall}"]
    for group, count, latency, edge in (("code", 8, code, 0.0), ("bank_a", 19, bank_a, 0.0),
                                        ("bank_b", 19, bank_b, edge_b)):
        for bit in range(count):
            lines.append(f"register {group}[{bit}]$_DFF_P_/CLK {edge + latency + 0.04:.6f} {edge + latency - 0.04:.6f}")
    lines.append(extra)
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def test_interp_takes_bank_b_from_the_fall():
    row = bank_clocks.summary(bank_clocks.parse(report(), "interp"))
    assert row["bank_a"] == pytest.approx(0.71)
    assert row["bank_b"] == pytest.approx(0.69)
    assert row["skew"] == pytest.approx(-0.02)
    assert row["mean"] == pytest.approx((8 * 0.70 + 19 * 0.71 + 19 * 0.69) / 46)


def test_zoh_takes_every_bank_from_the_rise():
    row = bank_clocks.summary(bank_clocks.parse(report(bank_a=0.69, bank_b=0.71, edge_b=0.0), "zoh"))
    assert row["skew"] == pytest.approx(0.02)


@pytest.mark.parametrize("mode, edge_b", [("zoh", 12.5), ("interp", 0.0)])
def test_wrong_edge_fails(mode, edge_b):
    with pytest.raises(bank_clocks.BankClockError, match="wrong edge"):
        bank_clocks.parse(report(edge_b=edge_b), mode)


@pytest.mark.parametrize("skew, problems", [(0.301, 1), (-0.301, 1), (0.299, 0), (-0.299, 0)])
def test_skew_budget_in_both_orders(skew, problems):
    row = bank_clocks.summary(bank_clocks.parse(report(bank_a=0.5, bank_b=0.5 + skew), "interp"))
    assert len(bank_clocks.judge(row, row["mean"])) == problems


@pytest.mark.parametrize("offset, problems", [(0.0051, 1), (-0.0051, 1), (0.0049, 0)])
def test_mean_must_agree_with_signoff(offset, problems):
    row = bank_clocks.summary(bank_clocks.parse(report(), "interp"))
    assert len(bank_clocks.judge(row, row["mean"] + offset)) == problems


@pytest.mark.parametrize("text, cause", [
    (report(end=False), "no end line"),
    (report(extra="register bank_c[0]$_DFF_P_/CLK 0.7 0.6"), "belongs to no bank"),
    (report(extra="register bank_a[0]$_DFF_P_/CLK 0.7x 0.6"), "unparsed"),
    (report(extra="fall"), "unparsed"),
    (report().replace("register bank_b[18]", "nothing"), "expected 8 code and 19 bank"),
    ("register code[0]$_DFF_P_/CLK 0.7 0.6\nend\n", "before the clock's fall"),
    ("", "no end line"),
])
def test_garbled_or_short_reports_fail(text, cause):
    with pytest.raises(bank_clocks.BankClockError, match=cause):
        bank_clocks.parse(text, "interp")


def test_signoff_mean_read_and_missing(tmp_path):
    path = tmp_path / "report.json"
    with pytest.raises(bank_clocks.BankClockError, match="missing"):
        bank_clocks.signoff_mean(path, "interp", "typ_1p20V_25C")
    path.write_text(json.dumps({"figures": {"clock_arrival_clock_interp_typ_1p20V_25C_ns": 0.4498}}))
    assert bank_clocks.signoff_mean(path, "interp", "typ_1p20V_25C") == 0.4498
    with pytest.raises(bank_clocks.BankClockError, match="no mean clock arrival"):
        bank_clocks.signoff_mean(path, "zoh", "typ_1p20V_25C")


def test_main_fails_without_a_layout(tmp_path, capsys):
    assert bank_clocks.main(["--signoff", str(tmp_path)]) == 1
    assert "bank clocks: FAIL: missing" in capsys.readouterr().out
