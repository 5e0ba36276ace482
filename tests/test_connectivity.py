"""Tests of the decoder-to-matrix connectivity check on the real core and a stand-in top."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from larvix.checks import connectivity
from larvix.placement import build_map

ROOT = Path(__file__).resolve().parents[1]
CORE = (ROOT / "designs/ampdac/netlist/ampdac_core.spice").read_text()
CONTROL = [f"{bank}_{kind}[{i}]" for bank in "AB"
           for kind, span in (("B", range(4)), ("T", range(1, 16))) for i in span]
DATA = [f"D[{i}]" for i in range(8)]
MAP = build_map()


def top(logic_nets=None, core_nets=None, extra=""):
    """The ampdac stand-in; logic_nets and core_nets rename the net on some control ports."""
    logic = [(logic_nets or {}).get(name, name) for name in CONTROL]
    core = [(core_nets or {}).get(name, name) for name in CONTROL]
    return (f".subckt ampdac OUT RF VDD VSS CLK {' '.join(DATA)} INTERP\n"
            f"xcore OUT RF VSS {' '.join(core[:20])}\n+ {' '.join(core[20:])} ampdac_core\n"
            f"xlogic CLK INTERP {' '.join(DATA)} {' '.join(logic)} VDD VSS ampdac_logic\n"
            f"{extra}.ends\n")


LOGIC = (f".subckt ampdac_logic CLK INTERP {' '.join(DATA)}\n+ {' '.join(CONTROL)} VDD VSS\n"
         "* two kit cells stand for the decoder\n"
         "x1 CLK D[0] VDD VSS code0 sg13g2_dfrbp_1\n"
         "x2 code0 VDD VSS A_T[1] sg13g2_buf_4 m=1\n"
         ".ends\n")


def write(tmp_path, text=None, core=CORE, logic=LOGIC):
    path = tmp_path / "ampdac.spice"
    path.write_text(top() + logic + core if text is None else text)
    return path


def run(path, capsys):
    code = connectivity.main([str(path)])
    return code, capsys.readouterr().out


def unit_line(cell):
    """Name of the unit at a map cell and its SW net in the array."""
    r, c = cell
    match = re.search(rf"^x{r + 1}_{c + 1} OUT (\S+) ", CORE, re.MULTILINE)
    return match.group(0), match.group(1)


def move_sw(cell, net):
    line, old = unit_line(cell)
    return CORE.replace(line, line.replace(f" {old} ", f" {net} "))


def failures(out):
    return [line for line in out.splitlines() if "FAIL" not in line]


def test_default_passes(tmp_path, capsys):
    code, out = run(write(tmp_path), capsys)
    assert code == 0, out
    assert out == ("connectivity: pass: 38 lines, 2 x 255 cells as the map puts them, "
                   "2 x 69 dummy and spare cells on VSS\n")


def test_cli(tmp_path):
    command = [sys.executable, "-m", "larvix.checks.connectivity"]
    done = subprocess.run(command + [str(write(tmp_path))], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith("connectivity: pass")
    done = subprocess.run(command + [str(tmp_path / "none.spice")], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert "connectivity: FAIL: cannot run: no netlist" in done.stdout


def test_swap_in_top_cell_fails_and_names_both(tmp_path, capsys):
    path = write(tmp_path, top(logic_nets={"A_T[3]": "A_T[5]", "A_T[5]": "A_T[3]"}) + LOGIC + CORE)
    code, out = run(path, capsys)
    assert code == 1
    assert failures(out) == [
        "connectivity: A_T[3] drives the cells of T5 in matrix A, not the 16 cells of T3 in matrix A",
        "connectivity: A_T[5] drives the cells of T3 in matrix A, not the 16 cells of T5 in matrix A"]
    assert "connectivity: FAIL: 2 of 39 nets" in out


def test_swap_of_binary_bits_fails(tmp_path, capsys):
    path = write(tmp_path, top(core_nets={"B_B[0]": "B_B[1]", "B_B[1]": "B_B[0]"}) + LOGIC + CORE)
    code, out = run(path, capsys)
    assert code == 1
    assert failures(out) == [
        "connectivity: B_B[0] drives the cells of B1 in matrix B, not the 1 cell of B0 in matrix B",
        "connectivity: B_B[1] drives the cell of B0 in matrix B, not the 2 cells of B1 in matrix B"]


def test_swap_of_matrix_b_lines_in_core_fails_for_b(tmp_path, capsys):
    line = next(line for line in CORE.splitlines() if line.startswith("xb "))
    swapped = line.replace("B_T[3]", "@").replace("B_T[5]", "B_T[3]").replace("@", "B_T[5]")
    code, out = run(write(tmp_path, core=CORE.replace(line, swapped)), capsys)
    assert code == 1
    assert failures(out) == [
        "connectivity: B_T[3] drives the cells of T5 in matrix B, not the 16 cells of T3 in matrix B",
        "connectivity: B_T[5] drives the cells of T3 in matrix B, not the 16 cells of T5 in matrix B"]


def test_one_line_on_two_segments_fails(tmp_path, capsys):
    path = write(tmp_path, top(core_nets={"A_T[5]": "A_T[3]"}) + LOGIC + CORE)
    code, out = run(path, capsys)
    assert code == 1
    assert failures(out) == [
        "connectivity: A_T[3] drives the cells of T3 and the cells of T5 in matrix A, "
        "not only the 16 cells of T3 in matrix A",
        "connectivity: A_T[5] drives no cell, not the 16 cells of T5 in matrix A"]


def test_line_reaching_the_other_matrix_fails(tmp_path, capsys):
    path = write(tmp_path, top(core_nets={"B_T[4]": "A_T[4]"}) + LOGIC + CORE)
    code, out = run(path, capsys)
    assert code == 1
    assert failures(out) == [
        "connectivity: A_T[4] drives the cells of T4 in matrix A, and the cells of T4 in matrix B, "
        "not only the 16 cells of T4 in matrix A",
        "connectivity: B_T[4] drives no cell, not the 16 cells of T4 in matrix B"]


def test_two_logic_ports_on_one_net_fail(tmp_path, capsys):
    path = write(tmp_path, top(logic_nets={"A_T[5]": "A_T[3]"}) + LOGIC + CORE)
    code, out = run(path, capsys)
    assert code == 1
    assert "connectivity: A_T[3] and A_T[5] are one net (A_T[3])" in out
    assert ("connectivity: A_T[5] drives the cells of T3 in matrix A, "
            "not the 16 cells of T5 in matrix A") in out


def test_unit_moved_to_another_segment_fails_in_both_matrices(tmp_path, capsys):
    cell = MAP.cells("T7")[0]
    code, out = run(write(tmp_path, core=move_sw(cell, "T2")), capsys)
    assert code == 1
    for matrix in "AB":
        assert (f"connectivity: {matrix}_T[2] drives the cells of T2 and 1 of the 16 cells of T7 "
                f"(at {cell}) in matrix {matrix}, not only the 16 cells of T2 in matrix {matrix}") in out
        assert (f"connectivity: {matrix}_T[7] drives 15 of the 16 cells of T7 (at ") in out
    assert len(failures(out)) == 4


def test_dummy_on_a_line_fails(tmp_path, capsys):
    code, out = run(write(tmp_path, core=move_sw((-1, -1), "T1")), capsys)
    assert code == 1
    assert ("connectivity: A_T[1] drives the cells of T1 and 1 dummy cell in matrix A, "
            "not only the 16 cells of T1 in matrix A") in out
    assert ("connectivity: VSS holds the SW of 67 dummy cells and the spare cell in matrix A, "
            "and 67 dummy cells and the spare cell in matrix B, "
            "not the 138 dummy and spare cells of matrices A and B") in out


def test_spare_on_a_line_fails(tmp_path, capsys):
    code, out = run(write(tmp_path, core=move_sw(MAP.cells("spare")[0], "B0")), capsys)
    assert code == 1
    assert ("connectivity: A_B[0] drives the cell of B0 and the spare cell in matrix A, "
            "not only the 1 cell of B0 in matrix A") in out


def test_segment_cell_on_a_stray_net_fails(tmp_path, capsys):
    cell = MAP.cells("T9")[3]
    code, out = run(write(tmp_path, core=move_sw(cell, "floating")), capsys)
    assert code == 1
    for matrix, path in (("A", "xcore/xa"), ("B", "xcore/xb")):
        assert (f"connectivity: net {path}/floating, which no control line drives, holds the SW of "
                f"1 of the 16 cells of T9 (at {cell}) in matrix {matrix}") in out
    assert "2 other nets hold a unit's SW" in out


def test_missing_unit_fails(tmp_path, capsys):
    line, _ = unit_line((4, 4))
    code, out = run(write(tmp_path, core=CORE.replace(line, "* " + line)), capsys)
    assert code == 1
    assert "connectivity: matrix A has no unit at 1 of its 324 map cells, first (4, 4)" in out
    assert "connectivity: matrix B has no unit at 1 of its 324 map cells, first (4, 4)" in out


def test_unit_outside_the_matrices_fails(tmp_path, capsys):
    core = CORE.replace("+ B_T[13] B_T[14] B_T[15] ampdac_array\n",
                        "+ B_T[13] B_T[14] B_T[15] ampdac_array\nx5_5 OUT A_T[1] RF VSS ampdac_unit\n", 1)
    code, out = run(write(tmp_path, core=core), capsys)
    assert code == 1
    assert "connectivity: unit xcore/x5_5 is in neither matrix (xcore/xa, xcore/xb)" in out


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("xcore OUT", "xcore out").replace(" A_T[3] ", " a_t[3] ", 1),
    lambda text: text.replace("ampdac_core\n", "ampdac_core scale=1 m=1\n", 1),
    lambda text: ".global VDD\n" + text,
])
def test_spelling_the_netlist_allows_passes(tmp_path, capsys, edit):
    code, out = run(write(tmp_path, edit(top() + LOGIC + CORE)), capsys)
    assert code == 0, out


def test_missing_file_fails(tmp_path, capsys):
    code, out = run(tmp_path / "none.spice", capsys)
    assert code == 1
    assert out.startswith("connectivity: FAIL: cannot run: no netlist")


def drop(text, name):
    start = text.index(f".subckt {name} ")
    return text[:start] + text[text.index(".ends", start) + len(".ends"):]


@pytest.mark.parametrize("name, words", [
    ("ampdac", "no .subckt ampdac"),
    ("ampdac_logic", "no .subckt ampdac_logic"),
    ("ampdac_core", "xcore of ampdac_core in ampdac: no such subckt and not a kit cell"),
    ("ampdac_array", "xa of ampdac_array in ampdac_core: no such subckt and not a kit cell"),
    ("ampdac_unit", "no .subckt ampdac_unit"),
])
def test_missing_subckt_fails(tmp_path, capsys, name, words):
    code, out = run(write(tmp_path, drop(top() + LOGIC + CORE, name)), capsys)
    assert code == 1
    assert out.startswith("connectivity: FAIL: cannot run") and words in out


GARBLED = {
    "unit short of a net": (lambda t: t.replace("\nx3_3 OUT B1 RF VSS", "\nx3_3 OUT B1 RF"),
                            "x3_3 of ampdac_unit in ampdac_array: 3 nets for 4 ports"),
    "unknown subckt": (lambda t: t.replace("xlogic ", "xbuf A_T[1] VDD VSS buffer\nxlogic ", 1),
                       "xbuf of buffer in ampdac: no such subckt and not a kit cell"),
    "kit cell without nets": (lambda t: t.replace("x1 CLK", "x3 sg13g2_tiehi\nx1 CLK"),
                              "x3 of sg13g2_tiehi in ampdac_logic: no nets"),
    "logic one net short": (lambda t: t.replace(" VDD VSS ampdac_logic", " VDD ampdac_logic"),
                            "xlogic of ampdac_logic in ampdac: 49 nets for 50 ports"),
    "resistor": (lambda t: t.replace("xlogic ", "R1 A_T[1] A_T[2] 10\nxlogic ", 1),
                 "element R1 in ampdac is not a subckt instance"),
    "unit past the ring": (lambda t: t.replace("\nx17_17 OUT", "\nx18_17 OUT"),
                           "unit instance x18_17 is cell (17, 16), off the map's rows and columns"),
    "unit name": (lambda t: t.replace("\nx3_3 OUT", "\nxq_3 OUT"),
                  "unit instance xq_3 is not named x<row+1>_<column+1>"),
    "two units on one cell": (lambda t: t.replace("\nx3_3 OUT", "\nx03_3 OUT").replace(
        "\nx3_4 OUT", "\nx3_3 OUT"), "two units of matrix A at cell (2, 2)"),
    "repeated instance": (lambda t: t.replace("x2 code0", "x1 code0"),
                          "second instance x1 in ampdac_logic"),
    "no .ends": (lambda t: t + ".subckt extra A\n", ".subckt extra (line"),
    "stray .ends": (lambda t: ".ends\n" + t, "line 1: .ends outside a .subckt"),
    "nested .subckt": (lambda t: t.replace("xlogic ", ".subckt inner A\nxlogic ", 1),
                       ".subckt inside .subckt ampdac"),
    "leading continuation": (lambda t: "+ A B\n" + t, "line 1: continuation with no line before it"),
    "no logic port": (lambda t: t.replace(" B_T[15] VDD VSS\n", " B_T[16] VDD VSS\n", 1),
                      ".subckt ampdac_logic has no port B_T[15]"),
    "no VSS port": (lambda t: t.replace("VDD VSS CLK", "VDD GND CLK", 1),
                    ".subckt ampdac has no port VSS"),
    "two logic instances": (lambda t: t.replace("xlogic ", "xlogic2 " + t.split("xlogic ")[1]
                                                .split("\n")[0] + "\nxlogic ", 1),
                            "ampdac holds 2 instances of ampdac_logic, not one"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_netlist_fails(tmp_path, capsys, case):
    edit, words = GARBLED[case]
    text = top() + LOGIC + CORE
    assert edit(text) != text
    code, out = run(write(tmp_path, edit(text)), capsys)
    assert code == 1
    assert out.startswith("connectivity: FAIL: cannot run") and words in out, out


LOGIC_NETLIST = ROOT / "build/logic/results/ihp-sg13g2/ampdac_logic/base/6_final.v"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"


def test_block_netlist_passes(capsys):
    assert connectivity.main([str(ROOT / "designs/ampdac/netlist/ampdac.spice")]) == 0
    assert "38 lines" in capsys.readouterr().out


def test_swap_patch_fails_the_check(tmp_path):
    """The planted swap of two thermometer lines, in the generators of the block's schematic
    and layout, made again and netlisted by xschem in a copy."""
    if not LOGIC_NETLIST.is_file():
        pytest.fail(f"missing {LOGIC_NETLIST}: run `make logic`")
    shutil.copytree(ROOT / "larvix", tmp_path / "larvix", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    xschem = tmp_path / "designs/ampdac/xschem"
    shutil.copytree(ROOT / "designs/ampdac/xschem", xschem)
    shutil.copy(ROOT / "designs/ampdac/sizing.json", xschem.parent)
    patch = ROOT / "tests/faults/swap_thermometer_lines.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    python = [sys.executable, "-m"]
    subprocess.run(python + ["larvix.blockschematic", "--verilog", str(LOGIC_NETLIST), "--out", str(xschem)],
                   cwd=tmp_path, check=True, capture_output=True)
    (tmp_path / "home").mkdir()
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl",
                    "set undo_type memory; set top_is_subckt 1", "-o", str(tmp_path), "ampdac.sch"],
                   cwd=xschem, check=True, capture_output=True,
                   env={**os.environ, "HOME": str(tmp_path / "home"), "PDK": "ihp-sg13g2"})
    lines = subprocess.run([sys.executable, "-c", "from larvix.layout.block import control_lines; "
                                     "print(control_lines()['A_T[3]'], control_lines()['A_T[5]'])"],
                           cwd=tmp_path, check=True, capture_output=True, text=True).stdout.split()
    assert lines == ["A_T[5]", "A_T[3]"]
    done = subprocess.run(python + ["larvix.checks.connectivity", str(tmp_path / "ampdac.spice")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 1
    assert "A_T[3] drives the cells of T5 in matrix A" in done.stdout
    assert "A_T[5] drives the cells of T3 in matrix A" in done.stdout
