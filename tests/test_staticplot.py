"""Tests of the static bench's pictures and table (larvix.staticplot)."""
import pytest

from larvix import linearity, staticplot


def sweep(folder, currents):
    folder.mkdir(parents=True)
    (folder / linearity.SWEEP).write_text("".join(f"{k} {i}\n" for k, i in enumerate(currents)))


def test_curves_of_a_short_step():
    currents = [float(k) for k in range(256)]
    currents[128:] = [c - 0.25 for c in currents[128:]]
    _, dnl, inl = linearity.curves(currents)
    lsb = 254.75 / 255
    assert dnl[128] == pytest.approx(0.75 / lsb - 1)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0)


def test_table_picks_the_worst_sample_in_both_orders(tmp_path):
    ramp = [float(k) for k in range(256)]
    bent = list(ramp)
    bent[100] += 0.3
    sweep(tmp_path / "tt", ramp)
    sweep(tmp_path / "tt_vdd_1.08_sample_1", bent)
    sweep(tmp_path / "tt_vdd_1.08_sample_2", ramp)
    corners, samples = staticplot.collect(tmp_path)
    assert "max 0.3000 (sample 1)" in staticplot.table(corners, samples)
    samples = {1: ramp, 2: bent}
    assert "max 0.3000 (sample 2)" in staticplot.table(corners, samples)


def test_missing_samples_fail(tmp_path):
    sweep(tmp_path / "tt", [float(k) for k in range(256)])
    with pytest.raises(linearity.LinearityError, match="lacks"):
        staticplot.collect(tmp_path)


def test_garbled_run_fails(tmp_path):
    sweep(tmp_path / "tt", [float(k) for k in range(255)])
    with pytest.raises(linearity.LinearityError):
        staticplot.collect(tmp_path)
