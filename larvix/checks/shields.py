"""VSS shields between the control lines and the RF line of ampdac_array."""
import argparse
import fnmatch
import os
import sys
from pathlib import Path

import klayout.db as db

from larvix.checks import CheckError, read_layout, report

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = STACK[0::2]
SHOWN = 5


def kit_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's layer map cannot be found (give --layer-map)")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.map"


def read_layer_map(path):
    """Drawing layer of every conductor and label layers of every metal, as (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layer map {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read layer map {path}: {error}") from None

    purposes, labels = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
            raise CheckError(f"layer map {path} line {number} is not 'name purposes layer datatype': "
                             f"{line.strip()!r}")
        name, kinds, layer = fields[0], fields[1], (int(fields[2]), int(fields[3]))
        if name == "NAME":
            labels.setdefault(kinds.split("/")[0], set()).add(layer)
            continue
        for kind in kinds.split(","):
            purposes.setdefault((name, kind), set()).add(layer)

    # Vias have no NET line in the kit's map, so their VIA line gives the drawing layer.
    stack = {}
    for name in STACK:
        found = purposes.get((name, "NET")) or purposes.get((name, "VIA"))
        if not found:
            raise CheckError(f"layer map {path} has no NET or VIA line for {name}")
        if len(found) > 1:
            raise CheckError(f"layer map {path} gives {name} several drawing layers {sorted(found)}")
        stack[name] = found.pop()
    for name in METALS:
        if name not in labels:
            raise CheckError(f"layer map {path} has no NAME line for {name} labels")
    return stack, {name: sorted(labels[name]) for name in METALS}


def extract(ly, top, stack, labels):
    """Netlist of the metal stack, nets named by the labels on each metal."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    conductors = {name: l2n.make_layer(ly.layer(*stack[name]), name) for name in STACK}
    for name in STACK:
        l2n.connect(conductors[name])
    for lower, via, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        l2n.connect(conductors[lower], conductors[via])
        l2n.connect(conductors[via], conductors[upper])
    for name in METALS:
        for k, layer in enumerate(labels[name]):
            text = l2n.make_text_layer(ly.layer(*layer), f"{name}.label{k}")
            l2n.connect(conductors[name], text)
    l2n.extract_netlist()
    return l2n, conductors


def net_shapes(l2n, conductors, nets):
    """Merged shapes of some nets on every metal, subcells included."""
    shapes = {}
    for name in METALS:
        region = db.Region()
        for net in nets:
            region += l2n.shapes_of_net(net, conductors[name], True)
        shapes[name] = region.merged()
    return shapes


def find_nets(circuit, rf_name, vss_name, patterns):
    """RF nets, VSS nets and the control nets by name; a net with several labels has each."""
    rf, vss, control = [], [], {}
    for net in circuit.each_net():
        names = [name for name in net.name.split(",") if name]
        roles = []
        if rf_name in names:
            rf.append(net)
            roles.append(rf_name)
        if vss_name in names:
            vss.append(net)
            roles.append(vss_name)
        matched = [name for name in names if any(fnmatch.fnmatchcase(name, p) for p in patterns)]
        for name in matched:
            control.setdefault(name, []).append(net)
        if matched:
            roles.append("control")
        if len(roles) > 1:
            raise CheckError(f"net {net.name} is {' and '.join(roles)} at once (a short)")
    if not rf:
        raise CheckError(f"no net labelled {rf_name}")
    if not vss:
        raise CheckError(f"no net labelled {vss_name}")
    if not control:
        raise CheckError(f"no control net matches {','.join(patterns)}")
    return rf, vss, control


def check(path, top_name="ampdac_array", layer_map=None, rf_name="RF", vss_name="VSS",
          control_patterns="T*,B*"):
    """Report lines and whether every crossing is shielded; CheckError when the check cannot run."""
    patterns = [p.strip() for p in control_patterns.split(",") if p.strip()]
    if not patterns:
        raise CheckError("no control net pattern given")
    stack, labels = read_layer_map(layer_map or kit_map())
    ly = read_layout(path)
    top = ly.cell(top_name)
    if top is None:
        raise CheckError(f"no top cell {top_name} in {path}")

    l2n, conductors = extract(ly, top, stack, labels)
    circuit = l2n.netlist().circuit_by_name(top_name)
    if circuit is None:
        raise CheckError(f"{top_name} has no conductors to extract")
    rf, vss, control = find_nets(circuit, rf_name, vss_name, patterns)
    rf_shapes = net_shapes(l2n, conductors, rf)
    vss_shapes = net_shapes(l2n, conductors, vss)
    control_shapes = {name: net_shapes(l2n, conductors, nets) for name, nets in control.items()}

    # crossings per layer pair
    unshielded, shielded, crossings = [], 0, 0
    for i, control_metal in enumerate(METALS):
        controls = db.Region()
        for shapes in control_shapes.values():
            controls += shapes[control_metal]
        for j, rf_metal in enumerate(METALS):
            if i == j:
                continue
            overlap = (controls & rf_shapes[rf_metal]).merged()
            if overlap.is_empty():
                continue
            shield = db.Region()
            for between in METALS[min(i, j) + 1:max(i, j)]:
                shield += vss_shapes[between]
            left = (overlap - shield).merged()
            crossings += overlap.count()
            shielded += overlap.not_interacting(left).count()
            for piece in left.each():
                area = db.Region(piece)
                names = [name for name, shapes in control_shapes.items()
                         if not shapes[control_metal].interacting(area).is_empty()]
                centre = piece.bbox().center()
                unshielded.append((centre.x * ly.dbu, centre.y * ly.dbu, ",".join(sorted(names)),
                                   control_metal, rf_metal))

    summary = (f"{len(unshielded)} unshielded crossings of control over RF, {shielded} of "
               f"{crossings} crossings shielded by {vss_name}, {len(control)} control nets")
    if not unshielded:
        return [f"shields: pass: {summary}"], True
    lines = [f"shields: FAIL: {summary}"]
    for x, y, names, control_metal, rf_metal in sorted(unshielded)[:SHOWN]:
        lines.append(f"shields:   {names} on {control_metal} over {rf_name} on {rf_metal} "
                     f"at ({x:.3f}, {y:.3f}) um")
    if len(unshielded) > SHOWN:
        lines.append(f"shields:   and {len(unshielded) - SHOWN} more")
    return lines, False


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that a VSS shield lies between every "
                                                 "control line and the RF line where they cross")
    parser.add_argument("gds")
    parser.add_argument("--top", default="ampdac_array")
    parser.add_argument("--layer-map", help="the kit's sg13g2.map when not given")
    parser.add_argument("--rf", default="RF")
    parser.add_argument("--vss", default="VSS")
    parser.add_argument("--control", default="T*,B*", help="glob patterns of control net names")
    args = parser.parse_args(argv)
    return report("shields", check, args.gds, args.top, args.layer_map, args.rf, args.vss, args.control)


if __name__ == "__main__":
    sys.exit(main())
