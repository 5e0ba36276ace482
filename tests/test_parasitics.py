"""Tests of the extracted-netlist figures (larvix.parasitics)."""
import numpy as np
import pytest

from larvix import parasitics
from larvix.parasitics import coupling, effective_resistance, read_netlist, transfer_resistance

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


@pytest.mark.parametrize("text, value", [("3f", 3e-15), ("3p", 3e-12), ("3n", 3e-9), ("3u", 3e-6),
                                         ("3m", 3e-3), ("3k", 3e3), ("3meg", 3e6), ("3MEG", 3e6)])
def test_each_prefix_of_the_netlists(text, value):
    netlist = read_netlist(deck(f"Rw0 VSS VSS__a {text}", f"Cw0 RF T1 {text}"))
    assert netlist.resistors[0].value == pytest.approx(value, rel=1e-12)
    assert netlist.capacitors[0].value == pytest.approx(value, rel=1e-12)


def test_ladder_hand_values():
    # port VSS -R1- a -R2- b, one current source at a and one at b
    r1, r2 = 2.0, 6.0
    netlist = read_netlist(deck(
        f"X0 m0 RF VSS__a VSS {SOURCE}",
        f"X1 VSS__b RF m1 VSS {SOURCE}",
        f"Rw0 VSS VSS__a {r1}",
        f"Rw1 VSS__a VSS__b {r2}"))
    terminals, transfer = transfer_resistance(netlist, "VSS", "0.6u")
    assert terminals == ["VSS__a", "VSS__b"]
    assert transfer == pytest.approx(np.array([[r1, r1], [r1, r1 + r2]]))
    result = effective_resistance(netlist, "VSS", "0.6u")
    assert result.shared == pytest.approx(r1)
    assert result.worst_shared == pytest.approx(r1)
    assert result.own_path == pytest.approx(r1 + r2 / 2)
    assert result.all_on == pytest.approx(r1 + r2 / 4)
    assert result.terminals == 2


def test_star_with_stem_shares_the_stem():
    netlist = read_netlist(deck(
        *(f"X{k} m{k} RF VSS__t{k} VSS {SOURCE}" for k in range(3)),
        "Rw9 VSS VSS__hub 0.5",
        *(f"Rw{k} VSS__hub VSS__t{k} 17" for k in range(3))))
    shared, worst, own, all_on, count = effective_resistance(netlist, "VSS", "0.6u")
    assert shared == pytest.approx(0.5)
    assert worst == pytest.approx(0.5)
    assert own == pytest.approx(17.5)
    assert all_on == pytest.approx(0.5 + 17.0 / 3)
    assert count == 3


# ring of 5 ohm through the port with taps at 1, 2 and 3 ohm from it, so
# R[i][k] = x_i (5 - x_k) / 5 for x_i <= x_k and the middle tap b is the worst cell
RING = ["Rw0 VSS VSS__a 1", "Rw1 VSS__a VSS__b 1", "Rw2 VSS__b VSS__c 1", "Rw3 VSS__c VSS 2",
        "Rw4 VSS__a VSS__ta 17", "Rw5 VSS__b VSS__tb 17", "Rw6 VSS__c VSS__tc 17"]
RING_CELLS = {tap: f"X{tap} m{tap} RF VSS__t{tap} VSS {SOURCE}" for tap in "abc"}


@pytest.mark.parametrize("order", ["bac", "acb"])
def test_worst_cell_first_or_last(order):
    wires = RING if order[0] == "b" else list(reversed(RING))
    result = effective_resistance(read_netlist(deck(*(RING_CELLS[tap] for tap in order), *wires)),
                                  "VSS", "0.6u")
    assert result.shared == pytest.approx((0.6 + 0.4 + 0.8) / 3)
    assert result.worst_shared == pytest.approx((0.6 + 0.8) / 2)
    assert result.own_path == pytest.approx(17 + (0.8 + 1.2 + 1.2) / 3)


def test_terminals_on_one_node_and_on_the_port():
    netlist = read_netlist(deck(
        f"X0 m0 RF VSS__a VSS {SOURCE}",
        f"X1 VSS__a RF m1 VSS {SOURCE}",
        f"X2 m2 RF VSS VSS {SOURCE}",
        "Rw0 VSS VSS__a 3"))
    _, transfer = transfer_resistance(netlist, "VSS", "0.6u")
    assert transfer == pytest.approx(np.array([[3, 3, 0], [3, 3, 0], [0, 0, 0]]))
    result = effective_resistance(netlist, "VSS", "0.6u")
    assert result.shared == pytest.approx(1.0)
    assert result.worst_shared == pytest.approx(1.5)
    assert result.own_path == pytest.approx(2.0)


def test_mesh_matches_dense_inverse():
    rng = np.random.default_rng(7)
    side = 6
    wires, count = [], 0
    for row in range(side):
        for col in range(side):
            if col + 1 < side:
                wires.append((f"VSS__n{row}_{col}", f"VSS__n{row}_{col + 1}", rng.uniform(0.1, 2.0)))
            if row + 1 < side:
                wires.append((f"VSS__n{row}_{col}", f"VSS__n{row + 1}_{col}", rng.uniform(0.1, 2.0)))
    wires.append(("VSS", "VSS__n0_0", 0.3))
    cells = [f"VSS__n{row}_{col}" for row in range(1, side) for col in range(0, side, 2)]
    lines = [f"X{k} m{k} RF {node} VSS {SOURCE}" for k, node in enumerate(cells)]
    lines += [f"Rw{k} {a} {b} {value!r}" for k, (a, b, value) in enumerate(wires)]
    terminals, transfer = transfer_resistance(read_netlist(deck(*lines)), "VSS", "0.6u")

    # dense reference
    nodes = sorted({n for a, b, _ in wires for n in (a, b)} - {"VSS"})
    index = {n: i for i, n in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, value in wires:
        for one, other in ((a, b), (b, a)):
            if one != "VSS":
                conductance[index[one], index[one]] += 1 / value
                if other != "VSS":
                    conductance[index[one], index[other]] -= 1 / value
    reference = np.linalg.inv(conductance)
    picked = [index[t] for t in terminals]
    assert terminals == cells
    assert transfer == pytest.approx(reference[np.ix_(picked, picked)], rel=1e-9)


def test_single_terminal_fails():
    netlist = read_netlist(deck(f"X0 m0 RF VSS__a VSS {SOURCE}", "Rw0 VSS VSS__a 1"))
    with pytest.raises(ValueError, match="one terminal"):
        effective_resistance(netlist, "VSS", "0.6u")


def test_switches_on_out():
    netlist = read_netlist(deck(
        f"X0 OUT__a T1 m0 VSS {SWITCH}",
        f"X1 m1 B0 OUT__b VSS {SWITCH}",
        f"X2 m0 RF VSS VSS {SOURCE}",
        "Rw0 OUT OUT__hub 0.25", "Rw1 OUT__hub OUT__a 1", "Rw2 OUT__hub OUT__b 3"))
    result = effective_resistance(netlist, "OUT", "0.13u", gate="T*,B*")
    assert result == pytest.approx((0.25, 0.25, 2.25, 1.25, 2))


DUMMY_TILE = deck(
    f"X0 m0 RF VSS__a VSS {SOURCE}",
    f"X1 VSS__b RF m1 VSS {SOURCE}",
    f"X2 m2 VSS__g VSS__d VSS {SOURCE}",
    "Rw0 VSS VSS__a 2", "Rw1 VSS__a VSS__b 6", "Rw2 VSS__b VSS__d 4", "Rw3 VSS VSS__g 1")


def test_gate_filter_drops_the_dummy():
    netlist = read_netlist(DUMMY_TILE)
    assert effective_resistance(netlist, "VSS", "0.6u").terminals == 3
    result = effective_resistance(netlist, "VSS", "0.6u", gate="RF")
    assert result == pytest.approx((2.0, 2.0, 5.0, 3.5, 2))
    assert effective_resistance(netlist, "VSS", "0.6u", gate=["R*"]) == result


@pytest.mark.parametrize("gate", ["LO", "RF,LO", "RF,", "T*"])
def test_gate_glob_matching_no_device_fails(gate):
    with pytest.raises(ValueError, match="gate"):
        effective_resistance(read_netlist(DUMMY_TILE), "VSS", "0.6u", gate=gate)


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
    code = parasitics.main([str(path), "--resistance", "VSS:0.6u:RF", "--coupling", "control_rf=T*,B*:RF"])
    out = capsys.readouterr().out
    assert code == 0
    assert ("VSS resistance over 2 terminals: shared 2 mOhm (worst cell 2 mOhm),"
            " own path 0.005 ohm, all-on mean 3.5 mOhm") in out
    assert "coupling T*,B* to RF: 12.3 fF" in out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["r_shared_vss_mohm"]) == pytest.approx(2.0)
    assert float(figures["r_shared_max_vss_mohm"]) == pytest.approx(2.0)
    assert float(figures["r_self_vss_ohm"]) == pytest.approx(0.005)
    assert float(figures["r_eff_vss_mohm"]) == pytest.approx(3.5)
    assert float(figures["c_control_rf_ff"]) == pytest.approx(12.3)


@pytest.mark.parametrize("request_text", ["VSS", "VSS:", ":0.6u", "VSS:0.6u:", "VSS:0.6u:RF:x"])
def test_cli_rejects_bad_resistance_request(request_text, tmp_path):
    path = tmp_path / "tile.spice"
    path.write_text(DUMMY_TILE)
    with pytest.raises(SystemExit):
        parasitics.main([str(path), "--resistance", request_text])


@pytest.mark.parametrize("request_text, message", [("VSS:0.6u", "2 of drain and source"),
                                                   ("VSS:0.6u:LO", "matching 'LO'"),
                                                   ("OUT:0.6u:RF", "0 of drain and source on OUT")])
def test_cli_fails_on_unusable_request(request_text, message, tmp_path, capsys):
    path = tmp_path / "tile.spice"
    path.write_text(deck(f"X0 m0 RF VSS__a VSS {SOURCE}", f"X1 m1 RF VSS__b VSS {SOURCE}",
                         f"X2 VSS VSS VSS__c VSS {SOURCE}", "Rw0 VSS VSS__a 1", "Rw1 VSS VSS__b 1"))
    assert parasitics.main([str(path), "--resistance", request_text]) != 0
    assert message in capsys.readouterr().err


def test_cli_fails_on_bad_file(tmp_path, capsys):
    path = tmp_path / "bad.spice"
    path.write_text(deck("Rw0 VSS VSS__a one"))
    assert parasitics.main([str(path), "--resistance", "VSS:0.6u"]) != 0
    assert "line 3" in capsys.readouterr().err
