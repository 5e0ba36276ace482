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


def test_each_rising_edge_samples_its_code():
    codes, _, _ = blockbench.settle_schedule()
    pwls = [blockbench.code_pwl(bit, codes) for bit in range(8)]
    for k, code in enumerate(codes, start=1):
        edge = blockbench.rising_edge_ns(k)
        sampled = sum(level(pwls[bit], edge) << bit for bit in range(8))
        assert sampled == code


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
