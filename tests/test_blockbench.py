"""Tests of the block's testbench writer (larvix.blockbench)."""
import os
import re
from pathlib import Path

import pytest

from larvix import blockbench

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DECK = ROOT / "designs/ampdac/netlist/ampdac_settle_tb.spice"


def level(pwl, t_ns):
    """Logic level of a PWL source of the writer at a time."""
    pairs = re.findall(r"([0-9.]+)n (\{vdd\}|0)", pwl)
    value = 0
    for time, v in pairs:
        if float(time) <= t_ns:
            value = 1 if v == "{vdd}" else 0
    return value


def sampled_codes(codes):
    """The code on D at each rising edge, from the writer's PWL sources."""
    pwls = [blockbench.code_pwl(bit, codes) for bit in range(8)]
    return [sum(level(pwls[bit], blockbench.rising_edge_ns(k)) << bit for bit in range(8))
            for k in range(1, len(codes) + 1)]


def test_each_rising_edge_samples_its_code():
    codes, _, _ = blockbench.settle_schedule()
    assert sampled_codes(codes) == codes


def test_codes_change_between_a_quarter_period_and_the_fall():
    period = blockbench.PERIOD_NS
    assert period / 4 <= blockbench.CHANGE_NS < period / 2 - blockbench.EDGE_NS
    _, interp_ns, _ = blockbench.settle_schedule()
    after = (interp_ns - blockbench.FIRST_EDGE_NS) % period
    assert after == pytest.approx(blockbench.CHANGE_NS)


def test_both_modes_run_the_settle_codes_and_the_run_ends_after_the_last_target():
    codes, interp_ns, stop_ns = blockbench.settle_schedule()
    # the registers start at the first code, so the first run's later codes follow
    assert codes == blockbench.SETTLE_CODES[1:] + blockbench.SETTLE_CODES
    # INTERP rises after the edge that takes the first code of the interpolated run
    first_interp = len(blockbench.SETTLE_CODES)
    assert codes[first_interp - 1:] == blockbench.SETTLE_CODES
    assert blockbench.rising_edge_ns(first_interp) < interp_ns < blockbench.rising_edge_ns(first_interp) + 12.5
    # bank A shows the last code one edge later; its target window ends at bank B's next fall
    last_target_end = blockbench.rising_edge_ns(len(codes) + 1) + blockbench.PERIOD_NS / 2
    assert stop_ns > last_target_end + 1.0


def test_registers_come_from_the_logic_netlist(tmp_path):
    netlist = tmp_path / "logic.spice"
    netlist.write_text("xb q clk d r VDD VSS sg13g2_dfrbpq_1\nxa q clk d r VDD VSS sg13g2_dfrbpq_1\n"
                       "x1 y a VDD VSS sg13g2_buf_1\n")
    assert blockbench.registers(netlist) == ["xa", "xb"]
    netlist.write_text("x1 y a VDD VSS sg13g2_buf_1\n")
    with pytest.raises(ValueError, match="no sg13g2_dfrbpq_1"):
        blockbench.registers(netlist)
    with pytest.raises(FileNotFoundError):
        blockbench.registers(tmp_path / "missing.spice")


def test_state_node_is_what_q_follows_in_the_kit_register():
    """Q is the state node through two inverters in the kit's own subcircuit."""
    text = KIT_CELLS.read_text()
    body = text[text.index(f".subckt {blockbench.REGISTER} "):]
    body = body[:body.index(".ends")]
    gates = {}
    for line in body.splitlines()[1:]:
        words = line.split()
        if words and words[0].upper().startswith("X"):
            gates.setdefault(words[1], set()).add(words[2])
    inner = gates["Q"]
    assert len(inner) == 1
    assert gates[inner.pop()] == {blockbench.STATE_NODE}


def test_committed_deck_starts_every_register_and_saves_only_what_the_post_reads():
    text = DECK.read_text()
    assert len(re.findall(r"^\.ic v\(xdut\.xlogic\.\S+\.net5\)=0$", text, re.M)) == 46
    assert re.search(r"^save vout#branch v\(clk\) v\(interp\)$", text, re.M)
    assert re.search(r"^tran 1n \d+n 0 [1-9]\d*n$", text, re.M)
    assert "method=gear" in text


def test_symbol_without_pins_fails(tmp_path):
    (tmp_path / "x.sym").write_text("v {xschem version=3.4.8RC file_version=1.2}\nG {}\n")
    with pytest.raises(ValueError, match="no pins"):
        blockbench.symbol_pins(tmp_path / "x.sym")


def test_tone_codes_are_the_full_scale_sine():
    codes = blockbench.tone_codes()
    assert codes == [128, 218, 255, 218, 128, 37, 0, 37]
    assert len(codes) == blockbench.TONE_CODES_PER_PERIOD
    assert min(codes) == 0 and max(codes) == 255

    # mirrored about each peak, and half a period apart the codes add to full scale, except
    # at midscale, where 127.5 rounds up on both sides
    for k in range(8):
        assert codes[(2 - k) % 8] == codes[(2 + k) % 8]
        assert codes[k] + codes[(k + 4) % 8] == (256 if k % 4 == 0 else 255)


def test_each_rising_edge_samples_the_image_code():
    codes, _, _, _, stop_ns = blockbench.image_schedule()
    assert codes == [blockbench.tone_codes()[k % 8] for k in range(len(codes))]
    # every rising edge before the stop takes a code of the schedule
    assert blockbench.rising_edge_ns(len(codes)) < stop_ns <= blockbench.rising_edge_ns(len(codes) + 1)
    assert sampled_codes(codes) == codes


def test_image_windows_sit_before_rising_edges_and_interp_between():
    _, interp_ns, zoh, interp, stop_ns = blockbench.image_schedule()
    period, before = blockbench.PERIOD_NS, blockbench.WINDOW_BEFORE_EDGE_NS

    def edge_index(t_ns):
        k = (t_ns + before - blockbench.FIRST_EDGE_NS) / period + 1
        assert k == round(k), f"{t_ns} ns is not {before} ns before a rising edge"
        return round(k)

    assert zoh[1] - zoh[0] == 200.0
    assert interp[1] - interp[0] == 200.0
    assert [edge_index(t) for t in zoh + interp] == [4, 12, 13, 21]
    assert zoh[0] == blockbench.rising_edge_ns(blockbench.WARMUP_CLOCKS + 1) - before

    # INTERP rises after the edge that ends the zero-order-hold window and before its fall
    last_low = blockbench.rising_edge_ns(edge_index(zoh[1]))
    fall = last_low + blockbench.IMAGE_DUTY * period
    assert interp_ns == last_low + blockbench.CHANGE_NS
    assert zoh[1] < last_low < interp_ns < interp_ns + blockbench.EDGE_NS < fall

    # the interpolated window begins after that fall, the first with INTERP high
    assert fall < interp[0] < blockbench.rising_edge_ns(edge_index(interp[0]))
    # the run goes on past the window, which the post script times from CLK behind its buffer
    assert stop_ns == interp[1] + before


def test_clock_pulse_duty_between_the_edges_midpoints():
    def high_ns(pulse):
        found = re.fullmatch(r"PULSE\(0 \{vdd\} ([0-9.]+)n ([0-9.]+)n ([0-9.]+)n ([0-9.]+)n ([0-9.]+)n\)", pulse)
        delay, rise, fall, width, period = map(float, found.groups())
        assert (delay, rise, fall, period) == (blockbench.FIRST_EDGE_NS, blockbench.EDGE_NS, blockbench.EDGE_NS,
                                               blockbench.PERIOD_NS)
        return (delay + rise + width + fall / 2) - (delay + rise / 2)

    assert high_ns(blockbench.clock_pulse(0.51)) == pytest.approx(12.75, abs=1e-9)
    assert high_ns(blockbench.clock_pulse(0.49)) == pytest.approx(12.25, abs=1e-9)
    assert high_ns(blockbench.clock_pulse(0.5)) == pytest.approx(12.5, abs=1e-9)
    assert f"Vclk clk_source 0 {blockbench.clock_pulse(0.5)}\n" in DECK.read_text()


def test_committed_image_deck_runs_the_schedule_and_writes_the_trace():
    text = (ROOT / "designs/ampdac/netlist/ampdac_image_tb.spice").read_text()
    assert len(re.findall(r"^\.ic v\(xdut\.xlogic\.\S+\.net5\)=0$", text, re.M)) == 46
    assert re.findall(r"^save .*$", text, re.M) == ["save vout#branch v(clk) v(interp)"]
    assert re.search(r"^\.options method=gear\b", text, re.M)
    assert re.search(r"^wrdata image_trace\.txt iout v\(clk\) v\(interp\)$", text, re.M)

    codes, interp_ns, _, _, stop_ns = blockbench.image_schedule()
    assert re.search(rf"^tran 1n {stop_ns:g}n 0 [1-9]\d*n$", text, re.M)
    assert f"Vclk clk_source 0 {blockbench.clock_pulse(blockbench.IMAGE_DUTY)}\n" in text
    assert f"Vinterp interp_source 0 PWL(0n 0 {interp_ns:g}n 0 {interp_ns + blockbench.EDGE_NS:g}n {{vdd}})" in text
    joined = text.replace("\n+ ", " ")
    for bit in range(8):
        assert f"Vd{bit} d{bit}_source 0 {blockbench.code_pwl(bit, codes)}\n" in joined


def test_ramp_part_samples_its_boundary_codes_and_stops_after_the_last_window():
    codes, stop_ns = blockbench.ramp_schedule()
    assert codes == blockbench.BOUNDARY_CODES[:blockbench.PART_CODES]
    assert sampled_codes(codes) == codes
    # bank A takes the last code on rising edge 17, bank B the next word on that clock's fall
    last_window_end = blockbench.rising_edge_ns(blockbench.PART_CODES + 1) + blockbench.PERIOD_NS / 2
    assert last_window_end + 1.0 < stop_ns < last_window_end + blockbench.PERIOD_NS / 2


def spice_value(function, code):
    """A code-bit B-source function of the writer, evaluated at a code voltage."""
    expression = function.replace("{vdd}", "1").replace("v(code)", repr(float(code)))
    return eval(expression, {"floor": __import__("math").floor})


@pytest.mark.parametrize("slack", [0.0, 1e-6, -1e-6])
def test_code_bits_decode_every_code(slack):
    functions = blockbench.code_bit_functions()
    for code in range(256):
        bits = [spice_value(functions[f"d{k}"], code + slack) for k in range(8)]
        assert bits == [code >> k & 1 for k in range(8)], code


def test_model_symbol_has_the_blocks_pins_in_the_blocks_order():
    text, pins = blockbench.model_sym("note")
    assert list(pins) == ["OUT", "RF", "VDD", "VSS", "CLK", "D[7:0]", "INTERP"]
    assert "type=primitive" in text and "@model" in text


def test_committed_ramp_decks_run_both_parts_and_write_their_traces():
    deck = (ROOT / "designs/ampdac/netlist/ampdac_ramp_tb.spice").read_text()
    assert "Vd7 d7_source 0 {vdd * part}" in deck and deck.count(".param part=0") == 1
    assert "Nmodel out_model rf vdd 0 clk d7 d6 d5 d4 d3 d2 d1 d0 interp ampdac_envelope_model" in deck
    assert "Vinterp interp_source 0 {vdd}" in deck
    assert "wrdata ramp_trace.txt iout imodel v(clk) v(interp)" in deck
    assert "method=gear" in deck and f"0 {blockbench.STEP_LIMIT_NS:g}n" in deck
    static = (ROOT / "designs/ampdac/netlist/ampdac_ramp_dc_tb.spice").read_text()
    assert "dc vcode 0 255 1" in static and "wrdata ramp_dc.txt icore imodel" in static
    assert "Nmodel out_model rf vdd 0 0 d7 d6 d5 d4 d3 d2 d1 d0 0 ampdac_envelope_model" in static
