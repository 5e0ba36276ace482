"""Tests of larvix.kit: parameters and corner sections read from the kit's model files."""
import shutil
from pathlib import Path

import pytest

from larvix import kit

FILES = (kit.MISMATCH_LIB, kit.MOD_MISMATCH_LIB, kit.CORNER_LIB)


def copy_kit(tmp_path, leave_out=()):
    """A copy of the three model files under tmp_path/ihp-sg13g2; returns its models folder."""
    src = kit.kit_root() / kit.MODELS
    dst = tmp_path / "ihp-sg13g2" / kit.MODELS
    dst.mkdir(parents=True)
    for name in FILES:
        if name not in leave_out:
            shutil.copy(src / name, dst / name)
    return dst


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


def test_nmos_mismatch_from_kit():
    p = kit.mismatch("nmos")
    assert p["delvto_v_um"] == pytest.approx(3.9e-3)
    assert p["factuo_um"] == pytest.approx(0.5e-2)
    assert p["dw_m"] == pytest.approx(4e-9)
    assert p["dl_m"] == pytest.approx(2e-9)
    assert p["sg13g2_lv_nmos_delvto_mm"] == p["delvto_v_um"]


def test_pmos_mismatch_from_kit():
    assert kit.mismatch("pmos")["delvto_v_um"] == pytest.approx(2.2e-3)


def test_area_law_in_kit():
    assert kit.check_area_law("nmos") > 0


def test_corners_from_kit():
    names = kit.corners()
    for c in ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"):
        assert c in names and c + "_mismatch" in names
    lib = kit.model_lib()
    assert lib.is_absolute() and lib.name == "cornerMOSlv.lib" and lib.is_file()


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="supported kits: ihp-sg13g2"):
        kit.mismatch(kit="nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.corners()


def test_copy_reads_the_same(tmp_path):
    copy_kit(tmp_path)
    assert kit.mismatch(pdk_root=tmp_path) == kit.mismatch()
    assert kit.corners(pdk_root=tmp_path) == kit.corners()


def test_missing_file(tmp_path):
    copy_kit(tmp_path, leave_out=(kit.MISMATCH_LIB,))
    with pytest.raises(kit.KitError, match=r"sg13g2_moslv_mismatch\.lib is missing"):
        kit.mismatch(pdk_root=tmp_path)


def test_missing_parameter(tmp_path):
    lib = copy_kit(tmp_path) / kit.MISMATCH_LIB
    edit(lib, ".param sg13g2_lv_nmos_dl_mm      = 2e-9\n", "")
    with pytest.raises(kit.KitError, match="sg13g2_lv_nmos_dl_mm is missing from .*mismatch.lib"):
        kit.mismatch(pdk_root=tmp_path)


def test_garbled_value(tmp_path):
    lib = copy_kit(tmp_path) / kit.MISMATCH_LIB
    edit(lib, "= 0.0039", "= 0.00x9")
    with pytest.raises(kit.KitError, match="sg13g2_lv_nmos_delvto_mm .* unparsable value '0.00x9'"):
        kit.mismatch(pdk_root=tmp_path)


def test_area_law_changed(tmp_path):
    mod = copy_kit(tmp_path) / kit.MOD_MISMATCH_LIB
    edit(mod, "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm/(m*l*w*1e12)")
    with pytest.raises(kit.KitError, match="other than as agauss"):
        kit.mismatch(pdk_root=tmp_path)


def test_area_law_missing(tmp_path):
    mod = copy_kit(tmp_path) / kit.MOD_MISMATCH_LIB
    text = "\n".join(ln for ln in mod.read_text().splitlines() if "nmos_delvto_mm" not in ln)
    mod.write_text(text)
    with pytest.raises(kit.KitError, match="area law .* is missing"):
        kit.mismatch(pdk_root=tmp_path)


def test_unclosed_section(tmp_path):
    lib = copy_kit(tmp_path) / kit.CORNER_LIB
    edit(lib, ".ENDL mos_ss\n", "")
    with pytest.raises(kit.KitError, match="mos_ss"):
        kit.corners(pdk_root=tmp_path)
