"""Tests of the envelope model's table (larvix.envelope) and of the compiled model in ngspice."""
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from larvix import envelope, spice

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "designs" / "ampdac" / "veriloga" / "ampdac_envelope.va"
VDD = 1.2
PERIOD_NS = 25.0
TAU = 0.296e-9


def linear_tables(unit_a=20e-6, unit_b=20e-6, idle=2e-8):
    return {"a": [idle / 2 + unit_a * code for code in range(256)],
            "b": [idle / 2 + unit_b * code for code in range(256)]}


def test_core_pins_put_one_bank_on_the_code():
    pins = envelope.core_pins("a")
    assert len(pins) == 41 and pins[:3] == ["out", "rf", "0"]
    assert pins[3:22] == ["b0", "b1", "b2", "b3"] + [f"t{k}" for k in range(1, 16)]
    assert set(pins[22:]) == {"0"}
    assert set(envelope.core_pins("b")[3:22]) == {"0"}


def test_split_adds_up_to_the_idle_current():
    sweeps = {"a": [1e-8 + 2e-5 * c for c in range(256)], "b": [1e-8 + 3e-5 * c for c in range(256)]}
    tables = envelope.split(sweeps)
    assert tables["a"][0] + tables["b"][0] == pytest.approx(1e-8)
    assert tables["a"][255] + tables["b"][0] == pytest.approx(sweeps["a"][255])
    assert tables["a"][0] + tables["b"][255] == pytest.approx(sweeps["b"][255])


@pytest.mark.parametrize("bad", [[1e-6] * 255, [1e-6] * 255 + [math.nan]])
def test_split_refuses_a_short_or_broken_sweep(bad):
    with pytest.raises(envelope.EnvelopeError):
        envelope.split({"a": [1e-6] * 256, "b": bad})


def test_table_round_trip(tmp_path):
    tables = linear_tables(unit_b=21e-6)
    path = tmp_path / "table.vams"
    path.write_text(envelope.table_text(tables, "core.spice", "mos_tt", 1.2, 27))
    read = envelope.read_table(path)
    assert read["a"][200] == pytest.approx(tables["a"][200], abs=1e-11)
    assert read["b"][255] == pytest.approx(tables["b"][255], abs=1e-11)
    assert "python -m larvix.envelope" in path.read_text().splitlines()[0]


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("            17: bank_b_ua = 340.01;\n", ""), "no code 17"),
    (lambda t: t.replace("            18: bank_a_ua", "            17: bank_a_ua"), "again"),
    (lambda t: t.replace("            3: bank_a_ua = 60.01;", "            3: bank_a_ua = six;"), "not a number"),
    (lambda t: t.replace("            3: bank_a_ua = 60.01;", "            3: bank_a_ua = 60.01"), "not a table entry"),
])
def test_broken_table_fails(tmp_path, change, message):
    text = envelope.table_text(linear_tables(), "core.spice", "mos_tt", 1.2, 27)
    path = tmp_path / "table.vams"
    path.write_text(change(text))
    with pytest.raises(envelope.EnvelopeError, match=message):
        envelope.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(envelope.EnvelopeError, match="missing"):
        envelope.read_table(tmp_path / "none.vams")


def test_committed_table_reads():
    tables = envelope.read_table()
    full = tables["a"][255] + tables["b"][255]
    assert 5e-3 < full < 20e-3
    assert all(b > a for a, b in zip(tables["a"], tables["a"][1:]))


def test_corner_is_the_specifications_typical_one(tmp_path):
    assert envelope.corner() == ("mos_tt", 1.2, 27.0)
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n')
    with pytest.raises(envelope.EnvelopeError, match="no corner tt"):
        envelope.corner(limits)


def test_bank_deck_sweeps_one_bank():
    deck = envelope.bank_deck("b", Path("core.spice"), "mos_tt", 1.2, 27)
    assert "dc vcode 0 255 1" in deck.text and deck.figures == ("full_scale",)
    assert "xdut out rf 0 " + " ".join(["0"] * 19) + " b0 b1" in deck.text
    assert spice.seed_of(deck.text) == 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(envelope.EnvelopeError, match="missing"):
        envelope.characterise(tmp_path / "none.spice", tmp_path / "runs", tmp_path / "table.vams")


# --- the compiled model ---------------------------------------------------------------------

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """The model built by OpenVAF with a linear table of 20 uA a code and bank."""
    folder = tmp_path_factory.mktemp("model")
    shutil.copy(MODEL, folder / MODEL.name)
    (folder / "ampdac_envelope_table.vams").write_text(
        envelope.table_text(linear_tables(), "core.spice", "mos_tt", VDD, 27))
    done = subprocess.run(["openvaf", MODEL.name, "-o", "model.osdi"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "model.osdi"


def simulate(model, folder, sources, analysis, lines, names):
    deck = ["* envelope model test", ".model env ampdac_envelope",
            "Nenv out rf vdd 0 clk d7 d6 d5 d4 d3 d2 d1 d0 interp env",
            f"Vvdd vdd 0 {VDD}", f"Vout out 0 {VDD}", "Vrf rf 0 0.55", *sources,
            ".options method=gear", ".control", analysis, "let iout = -i(vout)", *lines,
            *(f"print {name}" for name in names), ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(f"set numdgt=12\nosdi '{model}'\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return spice.parse(done.stdout, names, folder)


def code_sources(code, clk="0", interp="0"):
    return ([f"Vd{k} d{k} 0 {VDD if code >> k & 1 else 0}" for k in range(8)]
            + [f"Vclk clk 0 {clk}", f"Vinterp interp 0 {interp}"])


def test_model_reads_one_codes_current_in_a_dc_analysis(model, tmp_path):
    found = simulate(model, tmp_path, code_sources(128), "op", ["let current = iout"], ["current"])
    assert found["current"] == pytest.approx(2e-8 + 2 * 20e-6 * 128, rel=1e-9)


def test_model_takes_the_bus_most_significant_bit_first(model, tmp_path):
    found = simulate(model, tmp_path, code_sources(1), "op", ["let current = iout"], ["current"])
    assert found["current"] == pytest.approx(2e-8 + 2 * 20e-6, rel=1e-9)


def pulse_clock(first_ns=5.0):
    return f"PULSE(0 {VDD} {first_ns}n 0.1n 0.1n 12.4n {PERIOD_NS}n)"


def pwl_code(codes, bit):
    """Code k on D from 7.5 ns after rising edge k - 1, the first from t = 0."""
    points = [(0.0, codes[0] >> bit & 1)]
    for k, code in enumerate(codes[1:], start=1):
        at = 5.0 + PERIOD_NS * (k - 1) + 7.5
        points += [(at, points[-1][1]), (at + 0.1, code >> bit & 1)]
    return "PWL(" + " ".join(f"{t:g}n {VDD if v else 0}" for t, v in points) + ")"


def ramp(model, folder, codes, interp, times_ns):
    sources = [f"Vd{k} d{k} 0 {pwl_code(codes, k)}" for k in range(8)]
    sources += [f"Vclk clk 0 {pulse_clock()}", f"Vinterp interp 0 {VDD if interp else 0}"]
    names = [f"m{round(t * 10)}" for t in times_ns]
    lines = [f"meas tran {name} find iout at={t}n" for name, t in zip(names, times_ns)]
    found = simulate(model, folder, sources, "tran 0.1n 100n 0 0.5n", lines, names)
    return [found[name] for name in names]


def current(code_a, code_b):
    return 2e-8 + 20e-6 * (code_a + code_b)


def test_registers_in_the_interpolating_mode(model, tmp_path):
    # bank B takes a word on the fall after the edge that registers it, bank A on the next rise
    codes = [200, 10, 90]
    found = ramp(model, tmp_path, codes, True, [4.0, 16.0, 29.0, 41.0, 54.0, 66.0, 79.0, 91.0])
    expected = [current(0, 0), current(0, 0), current(0, 200), current(200, 200), current(200, 10),
                current(10, 10), current(10, 90), current(90, 90)]
    assert found == pytest.approx(expected, abs=1e-7)


def test_registers_in_the_zero_order_hold_mode(model, tmp_path):
    codes = [200, 10, 90]
    found = ramp(model, tmp_path, codes, False, [16.0, 29.0, 41.0, 54.0, 66.0, 79.0, 91.0])
    expected = [current(0, 0), current(0, 0), current(200, 200), current(200, 200), current(10, 10),
                current(10, 10), current(90, 90)]
    assert found == pytest.approx(expected, abs=1e-7)


def test_step_settles_as_tau_ln_of_its_steps_in_half_lsb(model, tmp_path):
    # full scale is 255 block LSB of 40 uA: to 0.5 LSB takes tau ln(510) from the bank's edge
    codes = [255, 255]
    sources = [f"Vd{k} d{k} 0 {VDD}" for k in range(8)] + [f"Vclk clk 0 {pulse_clock()}", "Vinterp interp 0 0"]
    target = current(255, 255)
    band = 0.5 * 40e-6
    lines = ["meas tran edge when v(clk)=0.6 rise=2",
             f"meas tran enter when iout={target - band} rise=1",
             "let settle_ns = (enter - edge) * 1e9"]
    found = simulate(model, tmp_path, sources, "tran 0.01n 40n 0 0.05n", lines, ["settle_ns"])
    assert found["settle_ns"] == pytest.approx(TAU * math.log(target / band) * 1e9, rel=0.05)


def static_run(tmp_path, offset_lsb=0.0):
    """A static bench's run folder whose sweep is the linear table's, code 128 moved."""
    tables = linear_tables()
    lsb = 40e-6
    currents = [tables["a"][c] + tables["b"][c] + (offset_lsb * lsb if c == 128 else 0) for c in range(256)]
    (tmp_path / "static_iout.txt").write_text("".join(f"{c} {i:.12e}\n" for c, i in enumerate(currents)))
    table = tmp_path / "table.vams"
    table.write_text(envelope.table_text(tables, "core.spice", "mos_tt", 1.2, 27))
    return table


@pytest.mark.parametrize("offset", [0.0099, -0.0099])
def test_check_passes_just_inside_its_tolerance(tmp_path, offset):
    table = static_run(tmp_path, offset)
    model, static, difference = envelope.check(tmp_path, table)
    assert difference == pytest.approx(-offset, abs=2e-4)


@pytest.mark.parametrize("offset", [0.0101, -0.0101])
def test_check_fails_just_past_its_tolerance(tmp_path, offset):
    table = static_run(tmp_path, offset)
    with pytest.raises(envelope.EnvelopeError, match="LSB apart"):
        envelope.check(tmp_path, table)


def test_check_without_a_static_run_fails(tmp_path):
    table = static_run(tmp_path)
    (tmp_path / "static_iout.txt").unlink()
    with pytest.raises(envelope.EnvelopeError, match="missing"):
        envelope.check(tmp_path, table)
