"""Tests of the ramp bench's command (larvix.ramp) on made-up traces and decks."""
import numpy as np
import pytest

from larvix import ramp

VDD = 1.2
PERIOD = 25e-9
FIRST = 5e-9
EDGE = 0.1e-9
UNIT = 20e-6
LSB = 2 * UNIT
TABLES = {"a": [5e-9 + UNIT * c for c in range(256)], "b": [5e-9 + UNIT * c for c in range(256)]}


def clock(time):
    """CLK of the bench: rising edges at 5 + 25 k ns, high for half the period."""
    phase = np.mod(time - FIRST, PERIOD)
    wave = np.where(phase < PERIOD / 2, VDD, 0.0)
    wave = np.where(phase < EDGE, VDD * phase / EDGE, wave)
    fall = phase - PERIOD / 2
    wave = np.where((fall >= 0) & (fall < EDGE), VDD * (1 - fall / EDGE), wave)
    return np.where(time < FIRST, 0.0, wave)


def part_trace(codes, errors=None, stop=420e-9, step=0.05e-9):
    """Time, block, model, clk and interp of a part whose block is the model plus the given
    error (in LSB) in the windows named by their (bank A, bank B). The current steps 0.3 ns
    after each clock edge."""
    time = np.arange(0, stop, step)
    clk = clock(time)
    edges = [FIRST + 0.3e-9 + k * PERIOD / 2 for k in range(40)]
    held = ramp.states(codes)
    model = np.full_like(time, TABLES["a"][0] + TABLES["b"][0])
    block = model.copy()
    for (start, end), (code_a, code_b) in zip(zip(edges, edges[1:]), held):
        inside = (time >= start) & (time < end)
        value = TABLES["a"][code_a] + TABLES["b"][code_b]
        model[inside] = value
        block[inside] = value - (errors or {}).get((code_a, code_b), 0.0) * LSB
    return time, block, model, clk, np.full_like(time, VDD)


def dc(errors=None):
    core = np.array([TABLES["a"][c] + TABLES["b"][c] for c in range(256)])
    model = core.copy()
    for code, error in (errors or {}).items():
        model[code] += error * LSB
    return core, model


def parts(errors0=None, errors1=None):
    return {0: part_trace(ramp.part_codes(0), errors0), 1: part_trace(ramp.part_codes(1), errors1)}


def test_codes_cover_both_sides_of_every_boundary():
    codes = ramp.part_codes(0) + ramp.part_codes(1)
    assert len(codes) == 32 and codes[:4] == [0, 15, 16, 31] and codes[-2:] == [240, 255]
    assert all(code % 16 in (0, 15) for code in codes)
    assert ramp.part_codes(1) == [code + 128 for code in ramp.part_codes(0)]


def test_states_follow_the_banks_edges():
    assert ramp.states([0, 15, 16]) == [(0, 0), (0, 0), (0, 0), (0, 15), (15, 15), (15, 16), (16, 16)]


def test_model_equal_to_block_gives_zero():
    result, rows = ramp.figures(dc(), parts(), TABLES)
    assert result["model_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert len(rows[0]) == len(rows[1]) == 33
    assert result["lsb_ua"] == pytest.approx(40.0)
    assert result["ramp_full_scale_ma"] == pytest.approx(1e3 * (TABLES["a"][255] + TABLES["b"][255]))


@pytest.mark.parametrize("error", [0.499, 0.501])
def test_error_just_inside_and_just_past_half_an_lsb(error):
    result, _ = ramp.figures(dc(), parts(errors1={(240, 255): error}), TABLES)
    assert result["model_error_lsb"] == pytest.approx(error, abs=1e-6)
    assert result["model_error_code"] == 255
    assert result["model_error_ramp_lsb"] == pytest.approx(error, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_of_two_codes_in_both_orders(first, second):
    result, _ = ramp.figures(dc(), parts(errors0={(15, 15): first, (31, 31): second}), TABLES)
    assert result["model_error_lsb"] == pytest.approx(max(first, second), abs=1e-6)
    assert result["model_error_code"] == (15 if first > second else 31)


@pytest.mark.parametrize("dc_error, ramp_error, code", [(0.4, 0.1, 77), (0.1, 0.4, 127)])
def test_worst_of_both_parts(dc_error, ramp_error, code):
    result, _ = ramp.figures(dc({77: -dc_error}), parts(errors0={(127, 127): ramp_error}), TABLES)
    assert result["model_error_lsb"] == pytest.approx(max(dc_error, ramp_error), abs=1e-6)
    assert result["model_error_code"] == code
    assert result["model_error_dc_lsb"] == pytest.approx(dc_error, abs=1e-6)


@pytest.mark.parametrize("stop", [380e-9, 410e-9])
def test_a_missing_code_fails(stop):
    # 410 ns holds every bank edge but the last fall, which ends the last code's window
    short = {0: part_trace(ramp.part_codes(0), stop=stop), 1: part_trace(ramp.part_codes(1))}
    with pytest.raises(ramp.RampError, match="code is missing"):
        ramp.figures(dc(), short, TABLES)


def test_a_model_off_its_codes_fails():
    time, block, model, clk, interp = part_trace(ramp.part_codes(0))
    model = model + 0.2 * LSB
    with pytest.raises(ramp.RampError, match="not its table"):
        ramp.figures(dc(), {0: (time, block, model, clk, interp), 1: part_trace(ramp.part_codes(1))}, TABLES)


def test_falling_core_fails():
    core, model = dc()
    with pytest.raises(ramp.RampError, match="sense"):
        ramp.figures((core[::-1], model[::-1]), parts(), TABLES)


def write_trace(path, trace):
    time, block, model, clk, interp = trace
    rows = [f"{t:.9e} {b:.9e} {t:.9e} {m:.9e} {t:.9e} {c:.6e} {t:.9e} {i:.6e}"
            for t, b, m, c, i in zip(time, block, model, clk, interp)]
    path.write_text("\n".join(rows) + "\n")


def test_trace_round_trip(tmp_path):
    path = tmp_path / "ramp_trace.txt"
    write_trace(path, part_trace(ramp.part_codes(0)))
    time, block, model, clk, interp = ramp.read_trace(path)
    assert len(time) > 8000 and clk.max() == pytest.approx(VDD)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:50], "points"),
    (lambda lines: lines[:10] + ["1e-9 2e-3 1e-9"] + lines[11:], "not 8 numbers"),
    (lambda lines: lines[:10] + [lines[10].replace("e", "x", 1)] + lines[11:], "not 8 numbers"),
    (lambda lines: lines[:10] + [" ".join(["nan"] * 8)] + lines[11:], "not finite"),
    (lambda lines: [lines[1]] + [lines[0]] + lines[2:], "backwards"),
    (lambda lines: lines[:10] + [" ".join(w if k != 4 else "9.9e-08" for k, w in enumerate(lines[10].split()))]
     + lines[11:], "time columns"),
])
def test_garbled_or_short_trace_fails(tmp_path, change, message):
    path = tmp_path / "ramp_trace.txt"
    write_trace(path, part_trace(ramp.part_codes(0), stop=60e-9))
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(ramp.RampError, match=message):
        ramp.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ramp.RampError, match="missing"):
        ramp.read_trace(tmp_path / "ramp_trace.txt")


def write_dc(path, core, model, codes=None):
    codes = range(256) if codes is None else codes
    path.write_text("".join(f"{c} {i:.9e} {c} {m:.9e}\n" for c, i, m in zip(codes, core, model)))


def test_dc_round_trip_and_broken_sweeps(tmp_path):
    core, model = dc()
    path = tmp_path / "ramp_dc.txt"
    write_dc(path, core, model)
    read_core, read_model = ramp.read_dc(path)
    assert read_core[128] == pytest.approx(core[128])
    write_dc(path, core[:255], model[:255])
    with pytest.raises(ramp.RampError, match="points"):
        ramp.read_dc(path)
    write_dc(path, core, model, codes=[c if c != 17 else 18 for c in range(256)])
    with pytest.raises(ramp.RampError, match="once each"):
        ramp.read_dc(path)
    lines = [f"{c} {i:.9e} {c + (c == 40)} {m:.9e}" for c, i, m in zip(range(256), core, model)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ramp.RampError, match="disagree"):
        ramp.read_dc(path)


def test_worst_keeps_the_first_of_equals():
    assert ramp.worst([(0.2, 1), (-0.2, 2)]) == (0.2, 1)
    assert ramp.worst([(-0.2, 2), (0.2, 1)]) == (-0.2, 2)
    with pytest.raises(ramp.RampError):
        ramp.worst([])


TEMPLATE = """** generated by xschem
xdut out rf vdd 0 clk d7 d6 d5 d4 d3 d2 d1 d0 interp ampdac
Vd7 d7_source 0 {vdd * part}
.param part=0
.ic v(xdut.xlogic.xcode_6_dff_p.net5)=0
.control
tran 1n 10n
.endc
**.ends
* expanding   symbol:  ampdac.sym # of pins=14
.subckt ampdac OUT RF VDD VSS
.ends
.end
"""


def test_ramp_deck_sets_its_part_and_flattens_the_register_names(tmp_path):
    template = tmp_path / "tb.spice"
    template.write_text(TEMPLATE)
    deck = ramp.ramp_deck(template, "header.spice", "cells.spice", "stdcells.spice", 1)
    assert ".param part=1" in deck and ".param part=0" not in deck
    assert ".ic v(xdut.xlogic_xcode_6_dff_p_net5)=0" in deck
    assert ".subckt" not in deck and deck.index(".include header.spice") < deck.index("xdut")
    template.write_text(TEMPLATE.replace(".param part=0\n", ""))
    with pytest.raises(ramp.RampError, match="part=0"):
        ramp.ramp_deck(template, "header.spice", "cells.spice", "stdcells.spice", 1)


def test_template_without_control_fails(tmp_path):
    template = tmp_path / "tb.spice"
    template.write_text("** title\nxdut a b ampdac\n.end\n")
    with pytest.raises(ramp.RampError, match="no .control"):
        ramp.dc_deck(template, "header.spice", "core.spice")


def test_missing_model_fails(tmp_path):
    with pytest.raises(ramp.RampError, match="make veriloga"):
        ramp.spiceinit(tmp_path / "none.osdi")


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert ramp.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
