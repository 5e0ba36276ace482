"""Tests of the clock feedthrough check (larvix.feedthrough)."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from larvix import feedthrough as ft
from larvix import parasitics
from tests.test_settling import FEEDTHROUGH, LSB, VDD, stairs, write

ROOT = Path(__file__).resolve().parents[1]
CLOCK = "xlogic_clknet_2_1__leaf_clock_a"

# fF from every line to each net; OUT grows with the line's index
COUPLINGS = {"CLK": 0.2, CLOCK.upper(): 0.1, "OUT": lambda k: 0.3 + 0.01 * k, "VSS": 5.0, "XLOGIC_NET5": 0.05}


def block(couplings=COUPLINGS, extra=(), leave_out=None):
    """A capacitance-only netlist of the block, every other line named in capitals."""
    rows = [".subckt ampdac OUT VSS CLK"]
    for k, line in enumerate(ft.LINES):
        if line == leave_out:
            continue
        name = line.upper() if k % 2 else line
        for j, (net, value) in enumerate(couplings.items()):
            rows.append(f"C{k}_{j} {name} {net} {value(k) if callable(value) else value}f")
    return "\n".join(rows + list(extra) + [".ends", ""])


def table_of(text):
    return ft.coupling_table(parasitics.read_netlist(text))


# --- coupling table -------------------------------------------------------------------

def test_coupling_per_line():
    table = table_of(block())
    assert list(table) == ft.LINES
    for k, line in enumerate(ft.LINES):
        clocks, to_out, total = table[line]
        assert clocks == pytest.approx({"clk": 0.2e-15, CLOCK: 0.1e-15})
        assert to_out == pytest.approx((0.3 + 0.01 * k) * 1e-15)
        # 0.2 + 0.1 + 5 + 0.05 fF besides OUT
        assert total == pytest.approx((5.35 + 0.3 + 0.01 * k) * 1e-15)


def test_capacitors_between_the_same_nets_add_in_either_direction():
    extra = ["Cback OUT A_T[3] 0.1f", "Cclk xlogic_clknet_2_1__leaf_clock_a a_t[3] 0.2f"]
    clocks, to_out, total = table_of(block(extra=extra))["a_t[3]"]
    k = ft.LINES.index("a_t[3]")
    assert to_out == pytest.approx((0.4 + 0.01 * k) * 1e-15)
    assert clocks[CLOCK] == pytest.approx(0.3e-15)
    assert total == pytest.approx((5.35 + 0.3 + 0.01 * k + 0.1 + 0.2) * 1e-15)


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_clock_nets_larger_first_in_either_order(first, second):
    couplings = {"CLK": first, CLOCK.upper(): second, "VSS": 5.0}
    clocks = table_of(block(couplings))["b_t[7]"][0]
    assert list(clocks) == (["clk", CLOCK] if first > second else [CLOCK, "clk"])
    assert max(clocks.values()) == pytest.approx(0.2e-15)


def test_clock_names_in_any_case_and_whole():
    extra = ["Cgate A_B[0] Xlogic_Clock_Gate 0.01f", "Cleaf A_B[0] XLOGIC_NET_2_1__LEAF_CLOCK_B 0.02f",
             "Cnear A_B[0] XLOGIC_NET7 0.4f"]
    clocks, _, total = table_of(block(extra=extra))["a_b[0]"]
    assert clocks == pytest.approx({"clk": 0.2e-15, CLOCK: 0.1e-15, "xlogic_net_2_1__leaf_clock_b": 0.02e-15,
                                    "xlogic_clock_gate": 0.01e-15})
    assert list(clocks)[2:] == ["xlogic_net_2_1__leaf_clock_b", "xlogic_clock_gate"]
    assert total == pytest.approx((5.35 + 0.3 + 0.01 + 0.02 + 0.4) * 1e-15)


@pytest.mark.parametrize("ohm, accepted", [("1e15", True), ("1e12", True), ("0.99e12", False), ("1k", False)])
def test_ties_pass_and_wires_refuse(ohm, accepted):
    text = block(extra=["Cfloat XLOGIC_FLOAT VSS 1f", f"Rtie XLOGIC_FLOAT VSS {ohm}"])
    if accepted:
        assert len(table_of(text)) == 38
    else:
        with pytest.raises(ft.FeedthroughError, match=r"wire resistors \(Rtie\)"):
            table_of(text)


@pytest.mark.parametrize("value, accepted", [("0", True), ("-1e-21", False), ("-0.1f", False)])
def test_negative_capacitor_refuses(value, accepted):
    text = block(extra=[f"Cbad A_T[2] CLK {value}"])
    if accepted:
        assert table_of(text)["a_t[2]"][0]["clk"] == pytest.approx(0.2e-15)
    else:
        with pytest.raises(ft.FeedthroughError, match="Cbad .* is negative"):
            table_of(text)


@pytest.mark.parametrize("line", ["a_b[0]", "b_t[15]"])
def test_missing_line_refuses(line):
    with pytest.raises(ft.FeedthroughError, match=rf"control line {re.escape(line)}"):
        table_of(block(leave_out=line))


def test_line_with_only_a_self_capacitor_refuses():
    with pytest.raises(ft.FeedthroughError, match=r"control line b_b\[2\]"):
        table_of(block(leave_out="b_b[2]", extra=["Cself B_B[2] b_b[2] 1f"]))


# --- names ----------------------------------------------------------------------------

@pytest.mark.parametrize("line, count", [("a_t[1]", 16), ("b_t[15]", 16), ("a_b[0]", 1), ("a_b[1]", 2),
                                         ("b_b[2]", 4), ("a_b[3]", 8)])
def test_units(line, count):
    assert ft.units(line) == count


def test_units_of_every_line():
    assert sum(ft.units(line) for line in ft.LINES) == 2 * (15 * 16 + 15)


def test_probe_name():
    assert ft.probe_name("a_t[3]") == "a_t_3_"
    assert ft.probe_name("b_t[15]") == "b_t_15_"
    assert ft.probe_name(CLOCK) == CLOCK


# --- probe deck -----------------------------------------------------------------------

DECK = """* settle bench
xdut out rf vdd 0 clk interp ampdac
Vout out 0 {vdd}
Vrf rf 0 0.55
.control
save vout#branch v(clk) v(interp)
tran 1n 100n
let iout = -vout#branch
wrdata settle_trace.txt iout v(clk) v(interp)
.endc
.end
"""
SAVE = "save vout#branch v(clk) v(interp)"
WRITE = "wrdata settle_trace.txt iout v(clk) v(interp)"


def vectors(clock_nets):
    return [f"v(xdut.{ft.probe_name(net)})" for net in ft.LINES + sorted(clock_nets)]


def test_probe_deck_saves_and_writes_the_nets():
    clock_nets = {CLOCK, "clk"}
    deck = ft.probe_deck(DECK, clock_nets, "xm2").splitlines()
    saved = vectors(clock_nets)
    assert saved[:2] == ["v(xdut.a_b_0_)", "v(xdut.a_b_1_)"]
    assert saved[-2:] == ["v(xdut.clk)", f"v(xdut.{CLOCK})"]

    # the save line and a second wrdata right after the first
    assert deck.count(SAVE + " " + " ".join(saved)) == 1
    assert "[" not in "".join(deck)
    written = deck.index(WRITE)
    assert deck[written + 1] == "wrdata probe_nets.txt " + " ".join(saved)

    # the unit's operating point first in the control block
    control = deck.index(".control")
    assert deck[control + 1:control + 3] == [
        "op", "show n.xunit_off.xm2.nsg13_lv_nmos : l cgdol cgsol cgg > unit_off_op.txt"]

    # the unit itself after it, before .end
    ends = deck.index(".endc")
    include = Path(deck[ends + 1].removeprefix(".include "))
    assert include.is_absolute()
    assert include.parts[-4:] == ("designs", "ampdac", "netlist", "ampdac_unit.spice")
    assert deck[ends + 2:] == ["xunit_off unit_out 0 rf 0 ampdac_unit", "Vunit_out unit_out 0 {vdd}", ".end"]
    assert len(deck) == len(DECK.splitlines()) + 6


@pytest.mark.parametrize("deck, found", [
    (DECK.replace(SAVE, SAVE + "\n" + SAVE), "found 2 and 1"),
    (DECK.replace(SAVE + "\n", ""), "found 0 and 1"),
    (DECK.replace(WRITE, "wrdata other.txt iout"), "found 1 and 0"),
    (DECK.replace(WRITE, WRITE + "\n" + WRITE), "found 1 and 2"),
])
def test_probe_deck_refuses_a_deck_without_one_save_and_one_wrdata(deck, found):
    with pytest.raises(ft.FeedthroughError, match=found):
        ft.probe_deck(deck, {"clk"}, "xm2")


# --- unit switch ----------------------------------------------------------------------

def test_unit_switch_of_the_real_unit():
    assert ft.unit_switch((ROOT / ft.UNIT_NETLIST).read_text()) == "xm2"


@pytest.mark.parametrize("devices, count", [
    (["XM2 mid SW OUT VSS sg13_lv_nmos w=1u l=0.13u"], 0),
    (["XM2 OUT SW mid VSS sg13_lv_nmos w=1u l=0.13u", "XM3 OUT SW mid VSS sg13_lv_nmos w=1u l=0.13u"], 2),
])
def test_unit_switch_needs_exactly_one(devices, count):
    text = "\n".join([".subckt ampdac_unit OUT SW RF VSS", *devices,
                      "XM1 mid RF VSS VSS sg13_lv_nmos w=1u l=0.69u", ".ends", ""])
    with pytest.raises(ft.FeedthroughError, match=f"has {count} devices"):
        ft.unit_switch(text)


# --- probe run without ngspice --------------------------------------------------------

CELLS = ".subckt ampdac OUT A_T[3] B_B[0]\nxcore OUT A_T[3] B_B[0] core\n.ends\n"


def run_folder(folder, cells=CELLS):
    folder.mkdir()
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(cells)
    return folder


def ngspice(calls, returncode=0, stdout="ngspice done\n"):
    def run(args, cwd, capture_output, text):
        calls.append((args, cwd))
        return subprocess.CompletedProcess(args, returncode, stdout, "")
    return run


def test_probe_writes_its_folder(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(ft.subprocess, "run", ngspice(calls))
    table = table_of(block())
    out = tmp_path / "probe"
    ft.probe(run_folder(tmp_path / "run"), out, table)

    assert calls == [(["ngspice", "-b", "probe.sp"], out)]
    assert (out / "cells.spice").read_text() == CELLS.replace("A_T[3]", "A_T_3_").replace("B_B[0]", "B_B_0_")
    names = (out / ft.NETS_NAMES).read_text().split()
    assert names == ft.LINES + ["clk", CLOCK]

    # the names follow the wrdata's order
    deck = (out / ft.PROBE_DECK).read_text().splitlines()
    written = [line.split() for line in deck if line.startswith(f"wrdata {ft.NETS_TRACE}")]
    assert written == [["wrdata", ft.NETS_TRACE] + vectors(names[38:])]
    assert (out / ".spiceinit").read_text().count("osdi") >= 1
    assert (out / "probe.log").read_text() == "ngspice done\n"


@pytest.mark.parametrize("returncode, stdout, cause", [
    (0, "Error: unknown subckt: ampdac_unit\n", "ngspice failed: Error: unknown subckt"),
    (1, "", "ngspice failed: 1"),
])
def test_probe_fails_with_ngspice(tmp_path, monkeypatch, returncode, stdout, cause):
    monkeypatch.setattr(ft.subprocess, "run", ngspice([], returncode, stdout))
    with pytest.raises(ft.FeedthroughError, match=cause):
        ft.probe(run_folder(tmp_path / "run"), tmp_path / "probe", table_of(block()))


@pytest.mark.parametrize("name", ["run.sp", "cells.spice"])
def test_probe_refuses_a_folder_without_the_deck(tmp_path, monkeypatch, name):
    calls = []
    monkeypatch.setattr(ft.subprocess, "run", ngspice(calls))
    folder = run_folder(tmp_path / "run")
    (folder / name).unlink()
    with pytest.raises(ft.FeedthroughError, match=f"missing .*{name}"):
        ft.probe(folder, tmp_path / "probe", table_of(block()))
    assert calls == []


def test_probe_refuses_renamed_nets_that_clash(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(ft.subprocess, "run", ngspice(calls))
    folder = run_folder(tmp_path / "run", CELLS.replace("core\n", "core\nC1 A_T_3_ OUT 1f\n"))
    with pytest.raises(ft.FeedthroughError, match="clash with existing ones: A_T_3_"):
        ft.probe(folder, tmp_path / "probe", table_of(block()))
    assert calls == []


# --- reading the probe ----------------------------------------------------------------

SHOW = """ device                 n.xunit_off.xm2.nsg13_lv_nmos
  model                                sg13_lv_nmos
      l                                     1.3e-07
      cgdol           6.03846e-16
      cgsol           5.91000e-16
        cgg           2.20000e-16
"""


def test_unit_op_read(tmp_path):
    (tmp_path / ft.UNIT_OP).write_text(SHOW)
    overlap, gate = ft.read_unit_op(tmp_path)
    assert overlap == pytest.approx(6.03846e-16)
    assert gate == pytest.approx(6.03846e-16 + 5.91e-16 + 2.2e-16)


@pytest.mark.parametrize("text, cause", [
    (SHOW.replace("        cgg           2.20000e-16\n", ""), "no cgg"),
    (SHOW.replace("cgdol", "cgdo"), "no cgdol"),
    (SHOW.replace("5.91000e-16", "5.91000e-16x"), "unparsed cgsol: '5.91000e-16x'"),
    ("", "no cgdol"),
])
def test_bad_unit_op_fails(tmp_path, text, cause):
    (tmp_path / ft.UNIT_OP).write_text(text)
    with pytest.raises(ft.FeedthroughError, match=cause):
        ft.read_unit_op(tmp_path)


def test_missing_unit_op_fails(tmp_path):
    with pytest.raises(ft.FeedthroughError, match="missing .*unit_off_op.txt"):
        ft.read_unit_op(tmp_path)


def nets_folder(folder, names, data):
    (folder / ft.NETS_NAMES).write_text("\n".join(names) + "\n")
    if isinstance(data, str):
        (folder / ft.NETS_TRACE).write_text(data)
    else:
        np.savetxt(folder / ft.NETS_TRACE, data)
    return folder


def columns(names, rows=5):
    """wrdata's `t v t v ...` with net n at n + 0.1 t."""
    time = np.arange(rows) * 1e-10
    return np.column_stack([column for k in range(len(names)) for column in (time, k + 0.1 * time)])


NAMES = ft.LINES + ["clk"]


def test_nets_read(tmp_path):
    nets = ft.read_nets(nets_folder(tmp_path, NAMES, columns(NAMES)))
    assert list(nets) == NAMES
    time, voltage = nets["a_t[3]"]
    assert time == pytest.approx(np.arange(5) * 1e-10)
    assert voltage == pytest.approx(ft.LINES.index("a_t[3]") + 0.1 * time)
    assert nets["clk"][1][0] == 38


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("names, data, cause", [
    (NAMES, columns(NAMES)[:, :-1], "77 columns for 39 nets"),
    (NAMES, columns(NAMES + ["extra"]), "80 columns for 39 nets"),
    (NAMES, "", "1 columns for 39 nets"),
    (NAMES, " ".join(["1.0"] * 77 + ["nan"]) + "\n", "not finite"),
    (NAMES, " ".join(["1.0"] * 77 + ["1.0x"]) + "\n", "unparsed"),
    ([name for name in NAMES if name != "a_b[2]"], columns(NAMES[1:]), r"control line a_b\[2\]"),
])
def test_bad_nets_fail(tmp_path, names, data, cause):
    with pytest.raises(ft.FeedthroughError, match=cause):
        ft.read_nets(nets_folder(tmp_path, names, data))


@pytest.mark.parametrize("name", [ft.NETS_NAMES, ft.NETS_TRACE])
def test_missing_nets_fail(tmp_path, name):
    nets_folder(tmp_path, NAMES, columns(NAMES))
    (tmp_path / name).unlink()
    with pytest.raises(ft.FeedthroughError, match=f"missing .*{name}"):
        ft.read_nets(tmp_path)


# --- waves ----------------------------------------------------------------------------

def test_deviation_and_steepest():
    time = np.linspace(0, 10e-9, 10001)
    wave = 0.5 + np.interp(time, [5e-9, 5.1e-9, 5.5e-9], [0, -0.02, 0])
    deviation, base = ft.deviation(time, wave, 5e-9)
    assert (deviation, base) == pytest.approx((-0.02, 0.5))

    # falls 0.2 V/ns, rises 0.05 V/ns
    assert ft.steepest(time, wave, 5e-9) == pytest.approx(-0.2e9)
    assert ft.steepest(time, -wave, 5e-9) == pytest.approx(0.2e9)


@pytest.mark.parametrize("first, second", [(0.03, -0.05), (-0.05, 0.03)])
def test_deviation_keeps_the_larger_of_either_sign(first, second):
    time = np.linspace(0, 10e-9, 10001)
    wave = np.interp(time, [5e-9, 5.5e-9, 6e-9, 6.5e-9, 7e-9], [0, first, 0, second, 0])
    assert ft.deviation(time, wave, 5e-9)[0] == pytest.approx(-0.05)


def test_idle_edges_are_the_falling_edges_with_interp_low():
    rows = stairs(FEEDTHROUGH)
    assert ft.settling.idle_edges(rows[:, 0], rows[:, 3], rows[:, 5]) == pytest.approx([17.5e-9, 42.5e-9])


# --- hand estimate --------------------------------------------------------------------

HAND_TABLE = {"a_t[1]": ({"clk": 0.2e-15, CLOCK: 0.1e-15}, 0.5e-15, 10e-15),
              "a_b[2]": ({"clk": 0.3e-15}, 0.2e-15, 4e-15)}
HAND_SLOPES = {"clk": -2e10, CLOCK: -1e10}


def test_hand_estimate_closed_form():
    # a_t[1], 16 units: 0.2 fF x 20 V/ns + 0.1 fF x 10 V/ns = 5 uA onto 10 + 16 x 1.5 = 34 fF,
    # through 0.5 + 16 x 0.4 = 6.9 fF to OUT: 6.9 x 5 / 34 = 1.0147 uA
    # a_b[2], 4 units: 0.3 fF x 20 V/ns = 6 uA onto 4 + 4 x 1.5 = 10 fF,
    # through 0.2 + 4 x 0.4 = 1.8 fF to OUT: 1.8 x 6 / 10 = 1.08 uA
    estimate = ft.hand_estimate(HAND_TABLE, HAND_SLOPES, 0.4e-15, 1.5e-15)
    assert estimate == pytest.approx(6.9 * 5 / 34 * 1e-6 + 1.08e-6)
    assert estimate == pytest.approx(2.0947e-6, rel=1e-4)


def test_falling_clock_pushes_current_into_out():
    falling = ft.hand_estimate(HAND_TABLE, HAND_SLOPES, 0.4e-15, 1.5e-15)
    rising = ft.hand_estimate(HAND_TABLE, {net: -slope for net, slope in HAND_SLOPES.items()}, 0.4e-15, 1.5e-15)
    assert falling > 0
    assert rising == pytest.approx(-falling)


def test_hand_estimate_needs_every_clock_slope():
    with pytest.raises(ft.FeedthroughError, match=f"clock net {CLOCK}"):
        ft.hand_estimate(HAND_TABLE, {"clk": -2e10}, 0.4e-15, 1.5e-15)


@pytest.mark.parametrize("estimate, simulated, agree", [
    (2.0, 1.0, True), (0.5, 1.0, True),
    (1.99, 1.0, True), (2.01, 1.0, False),       # estimate above the simulation
    (0.501, 1.0, True), (0.499, 1.0, False),     # estimate below it
    (1.0, 1.99, True), (1.0, 2.01, False),
    (-1.99, -1.0, True), (-1.0, 1.0, False), (1.0, -1.0, False),
    (0.0, 1.0, False), (1.0, 0.0, False),
])
def test_factor_of_two_in_both_orders(estimate, simulated, agree):
    assert ft.compare(estimate, simulated)[1] is agree


# --- main -----------------------------------------------------------------------------

IDLE = (17.5e-9, 42.5e-9)
TO_CLOCK, TO_OUT, TO_GROUND = 0.05, 0.3, 6.0     # fF
OVERLAP, GATE = 0.4e-15, 1.2e-15
FAST = VDD / 50e-12


def model(slope):
    """The closed form summed over 30 segment lines of 16 units and two banks of bits."""
    own = (TO_CLOCK + TO_OUT + TO_GROUND) * 1e-15

    def line(units):
        return (TO_OUT * 1e-15 + units * OVERLAP) * TO_CLOCK * 1e-15 * slope / (own + units * GATE)
    return -(30 * line(16) + 2 * sum(line(units) for units in (1, 2, 4, 8)))


MODEL_LSB = model(-FAST) / LSB
SLOW_SPIKE_LSB = 0.12


def clock_net(time, slow):
    """A clock net that follows CLK, except that the falling edge of cycle slow takes twice as long."""
    points = [(0.0, 0.0)]
    for k in range(len(FEEDTHROUGH)):
        rise = 5e-9 + k * 25e-9
        half = 50e-12 if k == slow else 25e-12
        points += [(rise - 25e-12, 0.0), (rise + 25e-12, VDD),
                   (rise + 12.5e-9 - half, VDD), (rise + 12.5e-9 + half, 0.0)]
    return np.interp(time, *zip(*points))


def probe_folder(folder, heights, slow=1, high_lines=(), high_at=(), clock=CLOCK):
    """A netlist, settle trace, probe nets and unit op whose spikes at the two idle edges have
    the heights in LSB. The lines in high_lines are at VDD around the idle edges in high_at."""
    rows = stairs(FEEDTHROUGH, spikes=list(enumerate(heights)))
    write(folder, rows)

    time = rows[:, 0]
    bump = -2e-3 * sum(np.interp(time, [at, at + 1e-10, at + 5e-10], [0, 1, 0]) for at in IDLE)
    high = np.zeros_like(time, dtype=bool)
    for edge in high_at:
        high |= (time > IDLE[edge] - 2e-9) & (time < IDLE[edge] + 4e-9)
    waves = {line: np.where(high, VDD, bump) if line in high_lines else bump for line in ft.LINES}
    waves[clock] = clock_net(time, slow)
    (folder / ft.NETS_NAMES).write_text("\n".join(waves) + "\n")
    np.savetxt(folder / ft.NETS_TRACE, np.column_stack([column for wave in waves.values() for column in (time, wave)]))

    # overlap cgdol, and cgdol + cgsol + cgg the whole gate
    show = [("cgdol", OVERLAP), ("cgsol", OVERLAP), ("cgg", GATE - 2 * OVERLAP)]
    (folder / ft.UNIT_OP).write_text("".join(f"      {key}           {value:.6e}\n" for key, value in show))

    netlist = folder / "ampdac.spice"
    netlist.write_text(block({CLOCK.upper(): TO_CLOCK, "OUT": TO_OUT, "VSS": TO_GROUND}))
    return [str(netlist), "--probe", str(folder)]


def heights(fast, factor=1.0):
    """The model's spike times factor at the fast idle edge, and 0.12 LSB at the slow one, where
    the model gives 0.27 LSB: a smaller spike that must not be the judged one."""
    spikes = [SLOW_SPIKE_LSB] * 2
    spikes[fast] = factor * MODEL_LSB
    return spikes


def test_model_of_the_probe_folder():
    assert MODEL_LSB == pytest.approx(0.545, abs=0.005)
    assert not ft.compare(MODEL_LSB / 2, SLOW_SPIKE_LSB)[1]


@pytest.mark.parametrize("fast", [0, 1])
def test_main_passes_when_the_spike_follows_the_model(tmp_path, capsys, fast):
    assert ft.main(probe_folder(tmp_path, heights(fast), slow=1 - fast)) == 0
    out = capsys.readouterr().out.splitlines()
    assert "| a_t[3] | 16 | clknet_2_1__leaf_clock_a 0.050 | 0.050 | 0.30 | 6.35 | -2.00 |" in out
    assert "| b_b[1] | 2 | clknet_2_1__leaf_clock_a 0.050 | 0.050 | 0.30 | 6.35 | -2.00 |" in out
    assert f"off switch: overlap to OUT 0.400 fF, gate 1.200 fF; LSB {LSB * 1e6:.3f} uA" in out
    assert f"| {IDLE[fast] * 1e9:.3f} ns | all low | {MODEL_LSB:+.3f} LSB | {MODEL_LSB:+.3f} LSB | 1.00 |" in out
    slow = f"| {IDLE[1 - fast] * 1e9:.3f} ns | all low | {SLOW_SPIKE_LSB:+.3f} LSB | {MODEL_LSB / 2:+.3f} LSB |"
    assert any(line.startswith(slow) for line in out)
    assert out[-1] == "feedthrough: pass (the hand estimate is 1.00 x the simulated spike)"


# the larger spike judged at either edge is test_main_passes_when_the_spike_follows_the_model's
@pytest.mark.parametrize("factor, verdict", [(2.1, 1), (1.9, 0), (1 / 2.1, 1), (1 / 1.9, 0)])
def test_main_verdict_on_the_factor(tmp_path, capsys, factor, verdict):
    assert ft.main(probe_folder(tmp_path, heights(0, factor), slow=1)) == verdict
    out = capsys.readouterr().out
    assert f"| {MODEL_LSB * factor:+.3f} LSB | {MODEL_LSB:+.3f} LSB | {1 / factor:.2f} |" in out
    assert ("feedthrough: FAIL: the hand estimate is" in out) is bool(verdict)
    assert ("feedthrough: pass" in out) is not bool(verdict)


@pytest.mark.parametrize("largest, verdict", [(0.09, 0), (0.11, 1)])
def test_main_compares_only_from_a_tenth_of_an_lsb(tmp_path, capsys, largest, verdict):
    assert ft.main(probe_folder(tmp_path, [largest, 0.05], slow=1)) == verdict
    out = capsys.readouterr().out
    skipped = f"is {largest:+.3f} LSB, under 0.1 LSB, so the hand estimate is printed and not compared"
    assert (skipped in out) is not bool(verdict)
    assert ("feedthrough: FAIL: the hand estimate is" in out) is bool(verdict)


@pytest.mark.parametrize("high", [0, 1])
def test_main_judges_only_edges_with_every_line_low(tmp_path, capsys, high):
    # the edge with a line high has the larger spike, three times its model
    spikes = [MODEL_LSB] * 2
    spikes[high] = 3 * MODEL_LSB
    args = probe_folder(tmp_path, spikes, slow=2, high_lines={"a_t[1]"}, high_at=[high])
    assert ft.main(args) == 0
    out = capsys.readouterr().out.splitlines()
    assert f"| {IDLE[high] * 1e9:.3f} ns | some high | {3 * MODEL_LSB:+.3f} LSB | - | - |" in out
    assert "| a_t[1] | 16 | clknet_2_1__leaf_clock_a 0.050 | 0.050 | 0.30 | 6.35 | -2.00 |" in out
    assert out[-1] == "feedthrough: pass (the hand estimate is 1.00 x the simulated spike)"


def test_main_fails_without_an_edge_with_every_line_low(tmp_path, capsys):
    args = probe_folder(tmp_path, heights(0), high_lines=set(ft.LINES), high_at=[0, 1])
    assert ft.main(args) == 1
    out = capsys.readouterr().out.splitlines()
    assert sum("| some high |" in line for line in out) == 2
    assert out[-1] == "feedthrough: FAIL: no falling edge with every line low, so no hand estimate"


@pytest.mark.parametrize("name", ["ampdac.spice", "settle_trace.txt", ft.NETS_NAMES, ft.NETS_TRACE, ft.UNIT_OP])
def test_main_fails_on_a_missing_file(tmp_path, capsys, name):
    args = probe_folder(tmp_path, heights(0))
    (tmp_path / name).unlink()
    assert ft.main(args) == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1
    assert out[0].startswith("feedthrough: FAIL: ")
    assert name in out[0]


def test_main_fails_without_the_probe_folder(tmp_path, capsys):
    args = probe_folder(tmp_path, heights(0))
    assert ft.main(args[:2] + [str(tmp_path / "absent")]) == 1
    assert capsys.readouterr().out.startswith("feedthrough: FAIL: missing")


def test_main_fails_on_a_garbled_unit_op(tmp_path, capsys):
    args = probe_folder(tmp_path, heights(0))
    (tmp_path / ft.UNIT_OP).write_text(SHOW.replace("2.20000e-16", "2.2e-16 F"))
    assert ft.main(args) == 1
    assert capsys.readouterr().out == f"feedthrough: FAIL: {tmp_path / ft.UNIT_OP}: no cgg\n"


def test_main_fails_on_a_probe_of_another_netlist(tmp_path, capsys):
    # the probe saved a clock net that the netlist does not have
    args = probe_folder(tmp_path, heights(0), clock="xlogic_clknet_0_0__leaf_clock_b")
    assert ft.main(args) == 1
    assert f"feedthrough: FAIL: the probe did not save the clock net {CLOCK}" in capsys.readouterr().out


def test_main_fails_without_a_kit_for_the_probe(tmp_path, capsys, monkeypatch):
    calls = []
    monkeypatch.setattr(ft.subprocess, "run", ngspice(calls))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    probe = tmp_path / "probe"
    probe.mkdir()
    args = probe_folder(probe, heights(0)) + ["--run", str(run_folder(tmp_path / "run"))]
    assert ft.main(args) == 1
    assert calls == []
    assert "feedthrough: FAIL: PDK_ROOT is not set" in capsys.readouterr().out
