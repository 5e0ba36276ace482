"""Tests of larvix.segmentation: the split study's reports, yield, cost and page."""
import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from larvix import linearity, placement, segmentation, sizing, unitcell

REPORTS = segmentation.REPORTS
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


@pytest.fixture(scope="module")
def law():
    return segmentation.read_law()


@pytest.fixture(scope="module")
def study():
    return segmentation.run()


def copy_reports(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(REPORTS, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# --- decoders and registers ------------------------------------------------------------------

def test_no_thermometer_bits_means_no_decoder_and_no_report(tmp_path):
    assert segmentation.decoder_outputs(0) == 0
    assert segmentation.decoder_area(0, tmp_path) == 0.0


def test_the_eight_bit_decoder_has_255_outputs():
    stat = segmentation.read_stat(segmentation.decoder_report(8))
    assert segmentation.decoder_outputs(8) == 255
    assert stat.port_bits - 8 == 255
    assert segmentation.decoder_area(8) == pytest.approx(6507.648)


@pytest.mark.parametrize("report, m, bits", [(4, 5, 19), (5, 4, 36)])
def test_the_report_of_another_width_fails(tmp_path, report, m, bits):
    folder = copy_reports(tmp_path)
    shutil.copy(REPORTS / f"thermometer_decoder_{report}.txt", folder / f"thermometer_decoder_{m}.txt")
    with pytest.raises(segmentation.SegmentationError, match=f"{bits} port bits"):
        segmentation.decoder_area(m, folder)


def test_a_missing_decoder_report_fails(tmp_path):
    with pytest.raises(segmentation.SegmentationError, match="missing Yosys report"):
        segmentation.decoder_area(3, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("   Chip area for module", "   Area of module", "chip area"),
    ("of which used for sequential elements", "of which sequential", "sequential area"),
    ("       19        - port bits", "       19        - ports bits", "port bits"),
    ("        3   27.216   sg13g2_nand2b_1\n", "", "add up to 22"),
    ("221.356800", "221.35.6800", "not a number"),
])
def test_a_garbled_decoder_report_fails(tmp_path, old, new, message):
    folder = copy_reports(tmp_path)
    edit(folder / "thermometer_decoder_4.txt", old, new)
    with pytest.raises(segmentation.SegmentationError, match=message):
        segmentation.decoder_area(4, folder)


def test_the_register_is_the_logic_s_sequential_area_over_its_46_registers():
    assert segmentation.register_area() == pytest.approx(2253.4848 / 46)


def test_a_logic_report_with_one_register_less_fails(tmp_path):
    folder = copy_reports(tmp_path)
    edit(folder / "ampdac_logic.txt", "46 2.25E+03   sg13g2_dfrbpq_1", "45 2.25E+03   sg13g2_dfrbpq_1")
    edit(folder / "ampdac_logic.txt", "74  2511.13 cells", "73  2511.13 cells")
    with pytest.raises(segmentation.SegmentationError, match="45 registers"):
        segmentation.register_area(folder)


def test_the_study_s_four_bit_decoder_is_the_logic_s_decoder_and_one_buffer():
    decoder = segmentation.read_stat(segmentation.decoder_report(4)).cells
    logic = segmentation.read_stat(REPORTS / "ampdac_logic.txt").cells
    kept = {name: n for name, n in logic.items()
            if not segmentation.REGISTER_CELL.fullmatch(name) and name not in
            ("sg13g2_tiehi", "sg13g2_tielo", "sg13g2_xor2_1")}
    extra = {name: decoder[name] - kept.get(name, 0) for name in decoder if decoder[name] != kept.get(name, 0)}
    assert extra == {"sg13g2_buf_1": 1}


def test_a_committed_report_is_what_the_flow_s_synthesis_gives(tmp_path):
    config = segmentation.STUDY / "config.mk"
    target = "results/ihp-sg13g2/thermometer_decoder_2/base/1_2_yosys.v"
    done = subprocess.run(["make", "-j1", "--no-print-directory", "-f", str(FLOW_HOME / "Makefile"),
                           f"DESIGN_CONFIG={config}", "BITS=2", target], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    fresh = segmentation.read_stat(tmp_path / "reports/ihp-sg13g2/thermometer_decoder_2/base/synth_stat.txt")
    committed = segmentation.read_stat(segmentation.decoder_report(2))
    assert (fresh.area, fresh.cells, fresh.port_bits) == (committed.area, committed.cells, committed.port_bits)


# --- the fit ---------------------------------------------------------------------------------

def test_the_law_gives_the_drawn_unit_the_sizing_s_sigma(law):
    data = json.loads(sizing.SIZING_JSON.read_text())
    assert law.size(0.69) == (pytest.approx(1.15), 0.69)
    assert law.drawn_sigma == pytest.approx(data["sigma_u"], rel=1e-5)
    assert law.sigma(law.length_for(0.02)) == pytest.approx(0.02, rel=1e-5)


def test_a_unit_is_held_at_the_shortest_length_and_fails_past_the_longest(law):
    assert law.length_for(0.5) == pytest.approx(0.48)
    with pytest.raises(segmentation.SegmentationError, match="no unit up to L 3.6 um"):
        law.length_for(0.001)
    for length in (0.45, 3.7):
        with pytest.raises(segmentation.SegmentationError, match="off the operating points"):
            law.sigma(length)


def test_the_operating_points_hold_the_drawn_unit_s_current(law):
    assert np.all(np.abs(law.current / law.at(law.current, 0.69) - 1) <= segmentation.CURRENT_TOLERANCE)
    assert law.at(law.gm_over_id, 0.69) == pytest.approx(json.loads(sizing.SIZING_JSON.read_text())["gm_over_id"],
                                                         rel=1e-5)


def test_committed_operating_points_are_what_ngspice_gives(tmp_path, law):
    picks = [0, 7, 37, len(law.lengths) - 1]
    units = [(float(law.widths[k]), float(law.lengths[k]), float(law.widths[k])) for k in picks]
    fresh = unitcell.operating_points(units, tmp_path, "mos_tt", unitcell.VDD_V, unitcell.TEMP_C, 1)
    for k, point in zip(picks, fresh):
        assert point["gm_over_id"] == pytest.approx(law.gm_over_id[k], rel=1e-5)
        assert point["current_a"] == pytest.approx(law.current[k], rel=1e-5)


def fake_operating(current_of):
    def run(units, folder, *args):
        return [{"current_a": current_of(w, l), "gm_over_id": 7.0} for w, l, _ in units]
    return run


def test_the_width_search_holds_the_current_of_the_drawn_unit(tmp_path, monkeypatch):
    # a current that falls with L faster than W / L: the widths must grow past the aspect
    monkeypatch.setattr(unitcell, "operating_points", fake_operating(lambda w, l: 2e-5 * w / l ** 1.5))
    path = tmp_path / "points.json"
    segmentation.measure_operating(tmp_path, (1.15, 0.69), path)
    table = segmentation.read_operating(path)
    current = 2e-5 * table[:, 1] / table[:, 0] ** 1.5
    assert np.all(np.abs(current / (2e-5 * 1.15 / 0.69 ** 1.5) - 1) <= segmentation.CURRENT_TOLERANCE)
    assert table[-1, 1] > 1.15 * 3.6 / 0.69


@pytest.mark.parametrize("stuck, settles", [(1.004, True), (1.006, False), (0.996, True), (0.994, False)])
def test_a_current_just_inside_and_just_past_the_tolerance(tmp_path, monkeypatch, stuck, settles):
    # at L 2.01 um the current does not follow W and stays off the drawn unit's
    def current(w, l):
        return 2e-5 * 1.15 / 0.69 * stuck if l == 2.01 else 2e-5 * w / l
    monkeypatch.setattr(unitcell, "operating_points", fake_operating(current))
    if settles:
        segmentation.measure_operating(tmp_path, (1.15, 0.69), tmp_path / "points.json")
    else:
        with pytest.raises(segmentation.SegmentationError, match="after 4 passes"):
            segmentation.measure_operating(tmp_path, (1.15, 0.69), tmp_path / "points.json")


def test_a_width_search_that_does_not_settle_fails_after_four_runs(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(unitcell, "operating_points",
                        fake_operating(lambda w, l: runs.append(l) or 2e-5 / l))
    with pytest.raises(segmentation.SegmentationError, match="after 4 passes"):
        segmentation.measure_operating(tmp_path, (1.15, 0.69), tmp_path / "points.json")
    assert len(runs) == 4 * len(segmentation.LENGTH_GRID)


def test_missing_or_garbled_operating_points_fail(tmp_path):
    with pytest.raises(segmentation.SegmentationError, match="missing operating points"):
        segmentation.read_operating(tmp_path / "points.json")
    data = json.loads(segmentation.OPERATING.read_text())
    for change, message in ((lambda d: d["points"].pop(3), "do not cover"),
                            (lambda d: d["points"][5].update(gm_over_id=-7.0), "not a positive number"),
                            (lambda d: d["points"][5].update(w_um=-1.0), "not a positive number"),
                            (lambda d: d["points"][5].update(current_a=0.0), "not a positive number"),
                            (lambda d: d["points"][5].pop("w_um"), "unreadable")):
        broken = json.loads(json.dumps(data))
        change(broken)
        path = tmp_path / "points.json"
        path.write_text(json.dumps(broken))
        with pytest.raises(segmentation.SegmentationError, match=message):
            segmentation.read_operating(path)
    path.write_text(segmentation.OPERATING.read_text()[:300])
    with pytest.raises(segmentation.SegmentationError, match="unreadable"):
        segmentation.read_operating(path)


def test_operating_points_without_the_drawn_unit_fail(tmp_path):
    data = json.loads(segmentation.OPERATING.read_text())
    next(p for p in data["points"] if p["l_um"] == 0.69).update(w_um=1.2)
    path = tmp_path / "points.json"
    path.write_text(json.dumps(data))
    with pytest.raises(segmentation.SegmentationError, match="do not hold the drawn unit"):
        segmentation.read_law(operating=path)


def test_a_missing_sizing_file_fails(tmp_path):
    with pytest.raises(segmentation.SegmentationError, match="missing sizing file"):
        segmentation.read_law(tmp_path / "sizing.json")


@pytest.mark.parametrize("change", [
    lambda d: d.pop("fit_mv_um"),
    lambda d: d["fit_mv_um"].update(a=-3.9),
    lambda d: d["fit_mv_um"].update(s_w="wide"),
    lambda d: d.update(ir_inl_lsb=float("nan")),
    lambda d: d["cs"].update(l_um=1.15),
])
def test_a_garbled_sizing_file_fails(tmp_path, change):
    data = json.loads(sizing.SIZING_JSON.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(segmentation.SegmentationError):
        segmentation.read_law(path)


def test_a_sizing_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(sizing.SIZING_JSON.read_text()[:200])
    with pytest.raises(segmentation.SegmentationError, match="unreadable"):
        segmentation.read_law(path)


# --- the arrays ------------------------------------------------------------------------------

def test_the_four_bit_split_is_the_drawn_map():
    cells = segmentation.unit_cells()
    owner = placement.build_map()
    assert owner.owner[cells[0]] == "spare"
    for j in range(4):
        assert sorted(cells[2 ** j:2 ** (j + 1)]) == owner.cells(f"B{j}")
    for t in range(1, 16):
        assert sorted(cells[16 * t:16 * t + 16]) == owner.cells(f"T{t}")


def on_units(code, m):
    """Units that a code turns on, from the split's definition."""
    size = 2 ** (8 - m)
    segments, low = divmod(code, size)
    units = set(range(size, size * (segments + 1)))
    for j in range(8 - m):
        if low >> j & 1:
            units |= set(range(2 ** j, 2 ** (j + 1)))
    return units


@pytest.mark.parametrize("m", [0, 1, 3, 4, 7, 8])
def test_code_deviation_is_the_sum_of_the_units_each_code_turns_on(m):
    units = np.random.default_rng(5).standard_normal((2, 256))
    units[:, 0] = 0.0
    deviation = segmentation.code_deviation(units, m)
    for code in (0, 1, 15, 16, 17, 31, 32, 127, 128, 129, 200, 255):
        expect = [sum(units[k, u] for u in on_units(code, m)) for k in range(2)]
        assert deviation[:, code] == pytest.approx(expect, abs=1e-12)
    assert len(on_units(255, m)) == 255


def test_the_core_unit_is_the_mean_of_its_two_cells():
    draws = np.zeros((1, 2, 16, 16))
    cell = segmentation.unit_cells()[17]
    draws[0, 0][cell] = 1.0
    draws[0, 1][15 - cell[0], 15 - cell[1]] = 0.5
    units = segmentation.core_units(draws)
    assert units[0, 17] == pytest.approx(0.75)
    assert np.count_nonzero(units) == 1


@pytest.mark.parametrize("m", [0, 4, 8])
def test_an_array_passes_just_under_its_critical_sigma_and_fails_just_over(m):
    units = segmentation.core_units(np.random.default_rng(7).standard_normal((4, 2, 16, 16)))
    deviation = segmentation.code_deviation(units, m)
    critical = segmentation.critical_sigma(deviation)
    for k in range(4):
        for factor, passes in ((0.999, True), (1.001, False)):
            sigma = critical[k] * factor
            _, dnl, _ = linearity.curves([code + sigma * deviation[k, code] for code in range(256)])
            assert (max(abs(x) for x in dnl[1:]) <= sizing.DNL_LIMIT_LSB) == passes


def test_an_array_without_mismatch_never_fails():
    assert segmentation.critical_sigma(np.zeros((1, 256)))[0] == math.inf


# --- yield -----------------------------------------------------------------------------------

def test_a_yield_just_under_the_target_misses_and_just_over_meets():
    critical = np.random.default_rng(2).permutation(np.linspace(1.0, 2.0, 10000))
    sigma = segmentation.sigma_for_yield(critical, 0.999)
    assert segmentation.yield_at(critical, sigma) == pytest.approx(0.999)
    assert segmentation.meets(segmentation.yield_at(critical, sigma))
    assert not segmentation.meets(segmentation.yield_at(critical, np.nextafter(sigma, 3.0)))
    assert not segmentation.meets(0.9989)
    assert segmentation.meets(0.9991)


def test_yield_of_no_arrays_or_a_missing_figure_fails():
    for critical in (np.array([]), np.array([1.0, np.nan])):
        with pytest.raises(segmentation.SegmentationError):
            segmentation.yield_at(critical, 0.1)
        with pytest.raises(segmentation.SegmentationError):
            segmentation.sigma_for_yield(critical)


def test_carry_closed_form():
    assert segmentation.carry_sigma(4, 0.03) == pytest.approx(0.03 * math.sqrt(31 / 2))
    assert segmentation.carry_sigma(0, 0.03) == pytest.approx(0.03 * math.sqrt(511 / 2))
    assert segmentation.carry_sigma(8, 0.03) == pytest.approx(0.03 * math.sqrt(1 / 2))
    assert segmentation.carry_codes(4) == [16 * t for t in range(1, 16)]


@pytest.mark.parametrize("spread, agree", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_carries_just_inside_and_just_past_the_tolerance(spread, agree):
    sigma_u = 0.03
    unit = np.random.default_rng(3).standard_normal((4000, 15))
    unit = (unit - unit.mean(axis=0)) / unit.std(axis=0, ddof=1)
    carries = unit * segmentation.carry_sigma(4, sigma_u)
    carries[:, 6] *= spread
    worst, ok = segmentation.check_carries(carries, sigma_u)
    assert worst == pytest.approx(spread)
    assert ok == agree


def test_thermometric_closed_form_against_a_hand_figure():
    # sigma_u 0.2: a step of 0.1414 LSB, 0.5 LSB is 3.536 of it, P(|z| > 3.536) = 4.07e-4
    assert segmentation.thermometric_loss(0.2) == pytest.approx(1 - (1 - 4.07e-4) ** 255, rel=1e-3)
    sigma_u = segmentation.sigma_for_thermometric_loss(0.01)
    assert segmentation.thermometric_loss(sigma_u) == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("fails, agree", [(1090, True), (1110, False), (910, True), (890, False)])
def test_thermometric_loss_just_inside_and_just_past_the_tolerance(fails, agree):
    sigma_u = segmentation.sigma_for_thermometric_loss(0.01)
    critical = np.full(100000, 2 * sigma_u)
    critical[:fails] = sigma_u / 2
    _, ratio, ok = segmentation.check_thermometric(critical)
    assert ratio == pytest.approx(fails / 1000)
    assert ok == agree


@pytest.mark.parametrize("high, low", [(2, 9), (9, 2)])
def test_the_worst_carry_is_the_farthest_from_one_on_either_side(high, low):
    unit = np.random.default_rng(4).standard_normal((4000, 15))
    unit = (unit - unit.mean(axis=0)) / unit.std(axis=0, ddof=1)
    carries = unit * segmentation.carry_sigma(4, 0.03)
    carries[:, high] *= 1.004
    carries[:, low] *= 0.993
    assert segmentation.check_carries(carries, 0.03) == (pytest.approx(0.993), True)


# --- cost and rank ---------------------------------------------------------------------------

def split(m, total_offset=0.0, w_um=1.15, l_um=0.69):
    return segmentation.Split(m, w_um, l_um, 0.03, 0.999, 0.999, total_offset, 48.9888)


def test_the_drawn_unit_s_cost_against_a_hand_count():
    s = split(4, 221.3568)
    assert s.lines == 19 and s.registers == 38
    assert s.frames_um2 == pytest.approx(648 * 3.39 * 3.15)
    assert s.routing_um2 == pytest.approx(2 * 19 * 0.6 * 18 * (3.39 + 3.15))
    assert s.total_um2 == pytest.approx(6919.6 + 2683.9 + 221.4 + 38 * 48.9888, abs=0.2)
    assert split(0).lines == 8 and split(8).lines == 255


def test_rank_of_two_splits_in_both_orders():
    cheap, dear = split(3, 0.0), split(4, 500.0)
    assert dear.total_um2 > cheap.total_um2
    for order in ([cheap, dear], [dear, cheap]):
        assert segmentation.rank(order) == {3: 1, 4: 2}
    cheap, dear = split(4, 0.0, 1.0, 0.6), split(3, 0.0, 1.8, 1.08)
    assert dear.total_um2 > cheap.total_um2
    for order in ([cheap, dear], [dear, cheap]):
        assert segmentation.rank(order) == {4: 1, 3: 2}


def test_the_chosen_split_within_ten_percent_and_just_past():
    best = split(3)
    for factor, within in ((1.099, True), (1.101, False)):
        chosen = split(4, best.total_um2 * factor - split(4).total_um2)
        ratio, ok = segmentation.verdict([best, chosen])
        assert ratio == pytest.approx(factor)
        assert ok == within
        assert segmentation.verdict([chosen, best]) == (ratio, ok)


# --- the study and its page ------------------------------------------------------------------

def test_the_monte_carlo_agrees_with_the_closed_forms(study):
    worst, agree = study[-2]
    assert agree, worst
    sigma_u, ratio, agree = study[-1]
    assert agree, ratio


def test_the_page_s_table_is_what_the_study_gives(study):
    law, _, register_um2, _, splits, carry, thermometric = study
    page = segmentation.PAGE.read_text()
    generated = segmentation.results(splits, law, segmentation.verdict(splits), carry, thermometric, register_um2,
                                     {"date": "", "tree": "", "cores": 0, "seconds": 0.0, "samples": 0, "yosys": ""})
    body = page[page.index(segmentation.MARKER):].splitlines()
    run_line = next(k for k, line in enumerate(generated) if line.startswith("This part was written"))
    after = segmentation.wrap(generated[run_line + 1:])
    while after and not after[-1]:
        after.pop()
    assert body[-len(after):] == after


def test_the_command_fails_without_its_reports(tmp_path, capsys):
    assert segmentation.main(["--reports", str(tmp_path)]) == 1
    assert "missing Yosys report" in capsys.readouterr().err
