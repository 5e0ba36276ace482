"""Tests of the extracted-netlist figures (larvix.parasitics)."""
import pytest

from larvix import parasitics
from larvix.parasitics import coupling, effective_resistance, read_netlist

SOURCE = "sg13_lv_nmos w=1u l=0.6u"
SWITCH = "sg13_lv_nmos w=1u l=0.13u"


def deck(*lines, ports="OUT RF VSS T1 B0"):
    return "\n".join(["* synthetic tile", f".subckt tile {ports}", *lines, ".ends tile", ""])


def test_net_of():
    assert parasitics.net_of("VSS__label11xt9") == "VSS"
    assert parasitics.net_of("VSS") == "VSS"
    assert parasitics.net_of("x9_mid") == "x9_mid"


def test_values_and_continuation():
    netlist = read_netlist(deck(
        "X0 m1 RF VSS__a VSS",
        "+ sg13_lv_nmos w=1u", "+ l=600n",
        "Rw0 VSS VSS__a 2k",
        "Rw1 VSS VSS__b 1meg",
        "Rw2 VSS VSS__c 3m",
        "Cw0 RF T1 1f",
        "Cw1 RF T1 0.5p",
        "Cw2 RF T1 2e-15"))
    assert [r.value for r in netlist.resistors] == pytest.approx([2e3, 1e6, 3e-3])
    assert [c.value for c in netlist.capacitors] == pytest.approx([1e-15, 0.5e-12, 2e-15])
    assert netlist.devices[0].length == pytest.approx(0.6e-6)
    assert netlist.devices[0].params["w"] == "1u"
    assert netlist.ports == ["OUT", "RF", "VSS", "T1", "B0"]


def test_ladder_hand_values():
    # port VSS -R1- a -R2- b, one current source at a and one at b
    r1, r2 = 2.0, 6.0
    netlist = read_netlist(deck(
        f"X0 m0 RF VSS__a VSS {SOURCE}",
        f"X1 VSS__b RF m1 VSS {SOURCE}",
        f"Rw0 VSS VSS__a {r1}",
        f"Rw1 VSS__a VSS__b {r2}"))
    result = effective_resistance(netlist, "VSS", "0.6u")
    assert result.mean == pytest.approx(2.0 + 6.0 / 4)
    assert result.worst == pytest.approx(2.0 + 6.0 / 2)
    assert result.terminals == 2


def test_star_gives_equal_values():
    netlist = read_netlist(deck(
        *(f"X{k} m{k} RF VSS__t{k} VSS {SOURCE}" for k in range(3)),
        *(f"Rw{k} VSS VSS__t{k} 9" for k in range(3))))
    mean, worst, count = effective_resistance(netlist, "VSS", "0.6u")
    assert mean == pytest.approx(3.0)
    assert worst == pytest.approx(3.0)
    assert count == 3


def test_worst_terminal_first_or_last():
    # far terminal: 4 ohm at 1 A, then 10 ohm at 0.5 A
    far = f"X0 VSS__far RF m0 VSS {SOURCE}"
    near = f"X1 m1 RF VSS__near VSS {SOURCE}"
    wires = ["Rw0 VSS VSS__near 4", "Rw1 VSS__far VSS__near 10"]
    first = effective_resistance(read_netlist(deck(far, near, *wires)), "VSS", "0.6u")
    last = effective_resistance(read_netlist(deck(near, far, *reversed(wires))), "VSS", "0.6u")
    assert first.worst == pytest.approx(4.0 + 10.0 / 2)
    assert last.worst == pytest.approx(first.worst)
    assert last.mean == pytest.approx(first.mean)


def test_switches_on_out():
    netlist = read_netlist(deck(
        f"X0 OUT__a T1 m0 VSS {SWITCH}",
        f"X1 m1 B0 OUT__b VSS {SWITCH}",
        f"X2 m0 RF VSS VSS {SOURCE}",
        "Rw0 OUT OUT__a 1", "Rw1 OUT OUT__b 3"))
    result = effective_resistance(netlist, "OUT", "0.13u")
    assert result == pytest.approx((1.0, 1.5, 2))


BROKEN_NETWORKS = {
    "absent": ["Rw0 VSS__x VSS__a 1", "Rw1 VSS__a VSS__b 1"],
    "not connected": ["Rw0 VSS VSS__a 1", "Rw1 VSS__b VSS__c 1"],
    "not positive: 0": ["Rw0 VSS VSS__a 0", "Rw1 VSS__a VSS__b 1"],
    "not positive: -2": ["Rw0 VSS VSS__a 1", "Rw1 VSS__a VSS__b -2"],
}


@pytest.mark.parametrize("case", BROKEN_NETWORKS)
def test_broken_network_fails(case):
    netlist = read_netlist(deck(
        f"X0 m0 RF VSS__a VSS {SOURCE}",
        f"X1 m1 RF VSS__b VSS {SOURCE}",
        *BROKEN_NETWORKS[case]))
    with pytest.raises(ValueError, match=case):
        effective_resistance(netlist, "VSS", "0.6u")


def test_no_device_of_the_length_fails():
    netlist = read_netlist(deck(f"X0 m0 RF VSS__a VSS {SOURCE}", "Rw0 VSS VSS__a 1"))
    with pytest.raises(ValueError, match="l=0.13u"):
        effective_resistance(netlist, "VSS", "0.13u")


@pytest.mark.parametrize("line", ["Rw5 VSS VSS__a", "Rw5 VSS VSS__a 1x", "Rw5 VSS VSS__a 1 2",
                                  "Lw5 VSS VSS__a 1n", "X5 m RF VSS sg13_lv_nmos l=0.6u"])
def test_garbled_line_fails_with_its_number(line):
    text = deck("Rw0 VSS VSS__a 1", line)
    with pytest.raises(ValueError, match="line 4"):
        read_netlist(text)


@pytest.mark.parametrize("text", ["", "\n* only a comment\n", "Rw0 VSS VSS__a 1\n",
                                  ".subckt tile VSS\nRw0 VSS VSS__a 1\n"])
def test_empty_or_open_netlist_fails(text, tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_netlist(path)


CONTROL = deck(
    "Cw0 T1__a RF__b 1f",
    "Cw1 RF T1 2f",
    "Cw2 B0__x RF__y 0.5p",
    "Cw3 T1 OUT 7f",
    "Cw4 RF VSS 9f",
    "Cw5 T1 B0 4f")


def test_coupling_counts_both_orders():
    swapped = read_netlist(deck("Cw0 T1 RF 3f", "Cw1 RF T1 3f"))
    total, pairs = coupling(swapped, ["T*"], ["RF"])
    assert total == pytest.approx(6e-15)
    assert pairs == pytest.approx({("T1", "RF"): 6e-15})
    assert coupling(swapped, "RF", "T*")[0] == pytest.approx(total)


def test_coupling_skips_other_nets():
    total, pairs = coupling(read_netlist(CONTROL), "T*,B*", "RF")
    assert total == pytest.approx(3e-15 + 0.5e-12)
    assert pairs == pytest.approx({("B0", "RF"): 0.5e-12, ("T1", "RF"): 3e-15})


def test_coupling_without_capacitors_is_zero():
    netlist = read_netlist(deck("Cw0 T1 OUT 1f", "Rw0 RF RF__a 1"))
    assert coupling(netlist, "T*", "RF") == (0.0, {})


@pytest.mark.parametrize("groups", [("T*,Q*", "RF"), ("T*", "LO"), ("T*", "T1,RF")])
def test_coupling_bad_group_fails(groups):
    with pytest.raises(ValueError):
        coupling(read_netlist(CONTROL), *groups)


def test_cli_prints_figures(tmp_path, capsys):
    path = tmp_path / "tile.spice"
    path.write_text(deck(
        f"X0 m0 RF VSS__a VSS {SOURCE}",
        f"X1 VSS__b RF m1 VSS {SOURCE}",
        "Rw0 VSS VSS__a 2m",
        "Rw1 VSS__a VSS__b 6m",
        "Cw0 T1__a RF__b 10f",
        "Cw1 RF B0 2.3f",
        "Cw2 RF OUT 50f"))
    code = parasitics.main([str(path), "--resistance", "VSS:0.6u", "--coupling", "control_rf=T*,B*:RF"])
    out = capsys.readouterr().out
    assert code == 0
    assert "VSS effective resistance: 3.5 mOhm (mean over 2 terminals), worst 5 mOhm" in out
    assert "coupling T*,B* to RF: 12.3 fF" in out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["r_eff_vss_mohm"]) == pytest.approx(3.5)
    assert float(figures["r_max_vss_mohm"]) == pytest.approx(5.0)
    assert float(figures["c_control_rf_ff"]) == pytest.approx(12.3)


def test_cli_fails_on_bad_file(tmp_path, capsys):
    path = tmp_path / "bad.spice"
    path.write_text(deck("Rw0 VSS VSS__a one"))
    assert parasitics.main([str(path), "--resistance", "VSS:0.6u"]) != 0
    assert "line 3" in capsys.readouterr().err
