"""The DAC's unit as a circuit: its bias, its subcircuit and its nominal operating points."""
from larvix import kit, spice

# RF driver's DC level, the same at every corner
RF_BIAS_V = 0.55
# Supply of the mismatch and headroom rows
VDD_V = 1.08
TEMP_C = 27
SWITCH_L_UM = 0.13
FIGURES = ("current", "gm", "ids", "cs_vds", "cs_vdss", "sw_vds", "sw_vdss")


class UnitError(Exception):
    pass


def header(section, seed, temp_c=TEMP_C, title="larvix"):
    return [f"* {title}: {section}, seed {seed}",
            f".lib {kit.model_lib()} {section}",
            f".options seed={seed}",
            f".temp {temp_c}"]


def control(lets, names):
    """op, then each figure on its own print line: ngspice prefixes the plot's name when
    one print mixes vectors of two plots."""
    return [".control", "op", *lets, *(f"print {name}" for name in names), ".endc", ".end", ""]


def subckt(name, w_um, l_um, switch_w_um):
    """The unit as ampdac_unit's netlist has it: switch on top of the current source."""
    return [f".subckt {name} OUT SW RF VSS",
            f"XM2 OUT SW mid VSS sg13_lv_nmos w={switch_w_um}u l={SWITCH_L_UM}u ng=1 m=1",
            f"XM1 mid RF VSS VSS sg13_lv_nmos w={w_um}u l={l_um}u ng=1 m=1",
            ".ends"]


def operating_deck(units, section="mos_tt", vdd=VDD_V, temp_c=TEMP_C, name="nominal"):
    """Every unit (W, L, switch W) on its own OUT source at vdd, SW at vdd, RF at its bias."""
    lines, body, lets, names = [], [], [], []
    for k, (w, l, switch_w) in enumerate(units):
        body += subckt(f"unit{k}", w, l, switch_w)
        lines += [f"Vu{k} out o{k} 0", f"Xu{k} o{k} sw rf 0 unit{k}"]
        device = f"@n.xu{k}.xm{{}}.nsg13_lv_nmos"
        parts = {"current": f"i(vu{k})", "gm": device.format(1) + "[gm]", "ids": device.format(1) + "[ids]",
                 "cs_vds": device.format(1) + "[vds]", "cs_vdss": device.format(1) + "[vdss]",
                 "sw_vds": device.format(2) + "[vds]", "sw_vdss": device.format(2) + "[vdss]"}
        for figure in FIGURES:
            lets.append(f"let {figure}{k} = {parts[figure]}")
            names.append(f"{figure}{k}")
    lines = (header(section, 1, temp_c, "larvix.unitcell") + body
             + [f"Vout out 0 {vdd}", f"Vsw sw 0 {vdd}", f"Vrf rf 0 {RF_BIAS_V}"] + lines)
    return spice.Deck(name, "\n".join(lines + control(lets, names)), tuple(names))


def operating_points(units, folder, section="mos_tt", vdd=VDD_V, temp_c=TEMP_C, jobs=None):
    """Current, gm/ID of the current source and both saturation margins, a unit each."""
    figures = spice.run([operating_deck(units, section, vdd, temp_c)], folder, jobs)["nominal"]
    points = []
    for k, unit in enumerate(units):
        value = {figure: figures[f"{figure}{k}"] for figure in FIGURES}
        if value["ids"] <= 0 or value["current"] <= 0:
            raise UnitError(f"unit {unit} at {section}, {vdd} V: the current source is off")
        points.append({"current_a": value["current"], "gm_over_id": value["gm"] / value["ids"],
                       "cs_margin_v": value["cs_vds"] - value["cs_vdss"],
                       "sw_margin_v": value["sw_vds"] - value["sw_vdss"]})
    return points
