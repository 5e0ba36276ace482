"""Kit paths and lv MOS mismatch parameters, read from the kit's ngspice model files."""
import os
import re
from pathlib import Path

SUPPORTED_KITS = ("ihp-sg13g2",)
MODELS = Path("libs.tech", "ngspice", "models")
MISMATCH_LIB = "sg13g2_moslv_mismatch.lib"
MOD_MISMATCH_LIB = "sg13g2_moslv_mod_mismatch.lib"
CORNER_LIB = "cornerMOSlv.lib"
DEVICES = ("nmos", "pmos")
# output key, kit parameter suffix
KEYS = {"delvto_v_um": "delvto_mm", "factuo_um": "factuo_mm", "dw_m": "dw_mm", "dl_m": "dl_mm"}


class KitError(Exception):
    """A kit, kit file or kit parameter is missing or cannot be parsed."""


def kit_root(kit="ihp-sg13g2", pdk_root=None):
    """Return the kit folder $PDK_ROOT/<kit> as a Path."""
    if kit not in SUPPORTED_KITS:
        raise KitError(f"kit {kit!r} is not supported; supported kits: {', '.join(SUPPORTED_KITS)}")
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set; it names the folder that holds the kit " + kit)
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist (PDK_ROOT={pdk_root})")
    return root


def model_lib(name=CORNER_LIB, kit="ihp-sg13g2", pdk_root=None):
    """Return the absolute path of one ngspice model file of the kit; it must exist."""
    path = (kit_root(kit, pdk_root) / MODELS / name).resolve()
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def _text(path):
    try:
        return path.read_text()
    except OSError as err:
        raise KitError(f"kit file {path} cannot be read: {err}") from err


def _param(text, name, path):
    """Value of `.param NAME = VALUE` in text; exactly one definition, a plain number."""
    pat = re.compile(r"^[ \t]*\.param[ \t]+" + re.escape(name) + r"[ \t]*=[ \t]*(.*?)[ \t]*$",
                     re.IGNORECASE | re.MULTILINE)
    hits = pat.findall(text)
    if not hits:
        raise KitError(f"parameter {name} is missing from {path}")
    if len(hits) > 1:
        raise KitError(f"parameter {name} is defined {len(hits)} times in {path}")
    raw = re.split(r"[;$]", hits[0])[0].strip()
    try:
        value = float(raw)
    except ValueError:
        raise KitError(f"parameter {name} in {path} has an unparsable value {raw!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise KitError(f"parameter {name} in {path} is not finite: {raw!r}")
    return value


def check_area_law(device="nmos", kit="ihp-sg13g2", pdk_root=None):
    """Check that the kit scales delvto and factuo as 1/sqrt(m*l*w*1e12), W L in um2.

    Every instance line of the device must use that form; a missing or other form is a
    KitError. Returns the number of instance lines checked.
    """
    path = model_lib(MOD_MISMATCH_LIB, kit, pdk_root)
    text = _text(path)
    count = 0
    for par, mean in (("delvto", "0"), ("factuo", "1")):
        name = f"sg13g2_lv_{device}_{par}_mm"
        law = re.compile(r"\b" + par + r"\s*=\s*'agauss\(\s*" + mean + r"\s*,\s*" + name
                         + r"\s*/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)\s*,",
                         re.IGNORECASE)
        lines = [ln for ln in text.splitlines() if re.search(r"\b" + name + r"\b", ln)]
        if not lines:
            raise KitError(f"{path} has no {par} line using {name}: the area law "
                           f"agauss({mean}, {name}/sqrt(m*l*w*1e12), ...) is missing")
        other = [ln.strip() for ln in lines if not law.search(ln)]
        if other:
            raise KitError(f"{path} applies {name} other than as agauss({mean}, "
                           f"{name}/sqrt(m*l*w*1e12), ...): {other[0]}")
        count += len(lines)
    return count


def mismatch(device="nmos", kit="ihp-sg13g2", pdk_root=None):
    """One-device lv mismatch parameters of nmos or pmos, read from the kit.

    Keys: delvto_v_um (A_VT, V um), factuo_um (A_beta, relative, um), dw_m and dl_m
    (metres, not area-scaled), and each raw kit name (for example
    sg13g2_lv_nmos_delvto_mm) with its value as written. The area law is checked first.
    """
    if device not in DEVICES:
        raise KitError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    check_area_law(device, kit, pdk_root)
    path = model_lib(MISMATCH_LIB, kit, pdk_root)
    text = _text(path)
    out = {}
    for key, suffix in KEYS.items():
        name = f"sg13g2_lv_{device}_{suffix}"
        out[key] = out[name] = _param(text, name, path)
    return out


def corners(kit="ihp-sg13g2", pdk_root=None):
    """Names of the `.LIB name` ... `.ENDL name` sections of cornerMOSlv.lib, in file order.

    A deck selects one as `.lib <model_lib()> <name>`.
    """
    path = model_lib(CORNER_LIB, kit, pdk_root)
    names, open_name = [], None
    for num, line in enumerate(_text(path).splitlines(), 1):
        m = re.match(r"^\s*\.(lib|endl)\b\s*(\S*)\s*$", line, re.IGNORECASE)
        if not m:
            continue
        word, name = m.group(1).lower(), m.group(2)
        if word == "lib":
            if not name or open_name is not None:
                raise KitError(f"{path} line {num}: section .LIB {name} opens inside {open_name}")
            open_name = name
        else:
            if open_name is None or (name and name != open_name):
                raise KitError(f"{path} line {num}: .ENDL {name} does not close .LIB {open_name}")
            names.append(open_name)
            open_name = None
    if open_name is not None:
        raise KitError(f"{path}: section .LIB {open_name} has no .ENDL")
    if not names:
        raise KitError(f"{path} has no .LIB sections")
    return names
