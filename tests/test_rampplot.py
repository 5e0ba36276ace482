"""Tests of the ramp bench's picture (larvix.rampplot)."""
from larvix import envelope, ramp, rampplot
from tests.test_ramp import TABLES, dc, part_trace, write_dc, write_trace


def run_folder(tmp_path):
    (tmp_path / "static").mkdir()
    write_dc(tmp_path / "static" / ramp.DC_TRACE, *dc({40: 0.2}))
    for part in ramp.PARTS:
        (tmp_path / f"part{part}").mkdir()
        write_trace(tmp_path / f"part{part}" / ramp.TRACE, part_trace(ramp.part_codes(part), {(15, 16): 0.3}))
    table = tmp_path / "table.vams"
    table.write_text(envelope.table_text(TABLES, "core.spice", "mos_tt", 1.2, 27))
    return table


def test_picture_of_a_run_folder(tmp_path):
    table = run_folder(tmp_path)
    found, result, rows = rampplot.collect(tmp_path, table)
    assert round(result["model_error_lsb"], 3) == 0.3 and result["model_error_code"] == 16
    png = tmp_path / "ramp.png"
    rampplot.draw(found, rows, png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_folder_without_a_part_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "part1" / ramp.TRACE).unlink()
    assert rampplot.main([str(tmp_path), "--png", str(tmp_path / "ramp.png")]) == 1
