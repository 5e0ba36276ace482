"""Tests of the image bench's picture and table (larvix.imageplot)."""
import numpy as np
import pytest

from larvix import image, imageplot, spectrum
from test_image import trace, write


def runs(tmp_path):
    for name, duty in (("ss", 0.51), ("tt", 0.49)):
        (tmp_path / name).mkdir()
        write(tmp_path / name, trace(duty=duty))
    return imageplot.collect(tmp_path)


def test_table_holds_each_run_with_its_tau_and_theory(tmp_path):
    lines = imageplot.table(runs(tmp_path)).splitlines()
    assert lines[0].startswith("| run | image_dbc_zoh |")
    cells = {line.split("|")[1].strip(): line.split("|")[2:-1] for line in lines[2:]}
    assert list(cells) == ["ss", "tt"]
    assert float(cells["ss"][3]) == pytest.approx(12.25, abs=0.01)
    assert float(cells["tt"][3]) == pytest.approx(12.75, abs=0.01)
    assert float(cells["ss"][4]) == pytest.approx(spectrum.interp_gain_db(12.25e-9), abs=0.01)


def test_theory_marks_the_images_of_the_clock_only():
    zoh, interp = imageplot.theory(12.5e-9)
    assert sorted(zoh) == [35e6, 45e6, 75e6]
    assert zoh[35e6] == pytest.approx(spectrum.zoh_image_dbc(), abs=1e-9)
    assert zoh[35e6] - interp[35e6] == pytest.approx(spectrum.interp_gain_db(12.5e-9), abs=1e-9)


def test_levels_put_the_image_at_bin_seven(tmp_path):
    found = runs(tmp_path)
    windows, _, rows = found["tt"]
    levels = imageplot.levels(rows, windows["zoh"])
    assert levels[0] == 0.0
    assert levels[6] == pytest.approx(spectrum.zoh_image_dbc(), abs=0.05)
    assert np.argmax(levels[1:]) + 2 == 7


def test_picture_is_written(tmp_path):
    found = runs(tmp_path)
    png = tmp_path / "image.png"
    imageplot.draw("tt", found["tt"], png)
    assert png.read_bytes()[:4] == b"\x89PNG"


def test_an_empty_folder_or_a_missing_run_fails(tmp_path, capsys):
    with pytest.raises(image.ImageError, match="no run"):
        imageplot.collect(tmp_path)
    assert imageplot.main([str(tmp_path), "--png", str(tmp_path / "x.png")]) == 1
    runs(tmp_path)
    assert imageplot.main([str(tmp_path), "--run", "ff", "--png", str(tmp_path / "x.png")]) == 1
    assert "no run ff" in capsys.readouterr().err


def test_a_run_without_its_trace_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(Exception, match="missing"):
        imageplot.collect(tmp_path)


def test_a_run_without_tau_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    write(tmp_path / "tt", trace(swapped=True))
    with pytest.raises(image.ImageError, match="tt: tau is not measured"):
        imageplot.collect(tmp_path)
