"""Tests of the LEF abstract (larvix.layout.lef), read back by OpenROAD."""
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from larvix.handover import SYMBOL, expand, symbol_pins
from larvix.layout import lef
from larvix.layout.pcells import LayoutError

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/ampdac.gds"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"
LEF_DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
DIRECTIONS = {bit: LEF_DIRECTIONS[pin.direction] for pin in symbol_pins(SYMBOL) for bit in expand(pin.name)}
USES = {"OUT": "ANALOG", "RF": "ANALOG", "VDD": "POWER", "VSS": "GROUND"}

READER = """read_lef {%s}
read_lef {%s}
set db [ord::get_db]
set master [[lindex [$db getLibs] end] findMaster ampdac]
puts "scale [[$db getTech] getDbUnitsPerMicron]"
puts "size [$master getWidth] [$master getHeight]"
puts "origin [$master getOrigin]"
foreach term [$master getMTerms] {
  puts "pin [$term getName] [$term getIoType] [$term getSigType]"
  foreach pin [$term getMPins] {
    foreach box [$pin getGeometry] {
      puts "port [$term getName] [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    }
  }
}
foreach box [$master getObstructions] {
  puts "obs [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
"""


def kit_layers():
    """{LEF layer: {drawn, pin, label: (layer, datatype)}} of the kit's metals, from its stream map."""
    found = {}
    for line in LAYER_MAP.read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or line.startswith("#"):
            continue
        name, kinds, number, datatype = fields
        spec = (int(number), int(datatype))
        if name == "NAME" and kinds.endswith("/PIN"):
            found.setdefault(kinds[:-4], {})["label"] = spec
        elif kinds == "PIN,LEFPIN":
            found.setdefault(name, {})["pin"] = spec
        elif kinds.startswith("NET,"):
            found.setdefault(name, {})["drawn"] = spec
    return found


def gds_facts():
    """Outline, pins and drawn metals of the block, in database units."""
    ly = db.Layout()
    ly.read(str(GDS))
    top = ly.cell("ampdac")
    pins, used = {}, set()
    for name, spec in kit_layers().items():
        boxes = [s.box for s in top.shapes(ly.layer(*spec["pin"])).each() if s.is_box()]
        for shape in top.shapes(ly.layer(*spec["label"])).each(db.Shapes.STexts):
            hit = [b for b in boxes if b.contains(shape.text.trans.disp)]
            assert len(hit) == 1, shape.text.string
            pins[shape.text.string] = (name, (hit[0].left, hit[0].bottom, hit[0].right, hit[0].top))
        if not db.Region(top.begin_shapes_rec(ly.layer(*spec["drawn"]))).is_empty():
            used.add(name)
    return {"outline": top.bbox(), "pins": pins, "used": used, "dbu": ly.dbu}


def read_back(path, tmp_path):
    """What OpenROAD reads from a LEF file; any error or warning fails."""
    script = tmp_path / "read.tcl"
    script.write_text(READER % (TECH_LEF, path))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"\[(WARNING|ERROR)", output), output
    read = {"pins": {}, "ports": {}, "obs": []}
    for line in run.stdout.splitlines():
        word, *rest = line.split()
        if word in ("scale", "size", "origin"):
            read[word] = tuple(int(v) for v in rest)
        elif word == "pin":
            read["pins"][rest[0]] = (rest[1], rest[2])
        elif word == "port":
            read["ports"].setdefault(rest[0], []).append((rest[1], tuple(int(v) for v in rest[2:])))
        elif word == "obs":
            read["obs"].append((rest[0], db.Box(*(int(v) for v in rest[1:]))))
    return read


def check(read, facts):
    outline = facts["outline"]
    assert read["scale"] == (round(1 / facts["dbu"]),)
    assert read["size"] == (outline.width(), outline.height()), "size"
    assert read["origin"] == (-outline.left, -outline.bottom), "origin"
    assert sorted(read["pins"]) == sorted(facts["pins"]), "pins"
    for port, (layer, box) in facts["pins"].items():
        assert read["pins"][port] == (DIRECTIONS[port], USES.get(port, "SIGNAL")), port
        assert read["ports"][port] == [(layer, box)], port
    assert {layer for layer, _ in read["obs"]} == facts["used"], "obstruction layers"
    pins = [(layer, db.Box(*box)) for layer, box in facts["pins"].values()]
    for layer, box in read["obs"]:
        assert outline.contains(box.p1) and outline.contains(box.p2), f"{layer} {box} off the outline"
        assert not any(layer == name and box.overlaps(b) for name, b in pins), f"{layer} {box} over a pin"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    if not GDS.is_file():
        pytest.fail(f"missing {GDS}: run `make block`")
    out = tmp_path_factory.mktemp("lef") / "ampdac.lef"
    assert lef.main([str(GDS), "--cell", "ampdac", "--out", str(out)]) == 0
    return out, gds_facts()


class TestBlockGds:
    """On the built block, build/gds/ampdac.gds."""

    def test_openroad_reads_what_the_gds_draws(self, written, tmp_path):
        path, facts = written
        assert len(facts["pins"]) == len(DIRECTIONS)
        check(read_back(path, tmp_path), facts)

    def test_header(self, written):
        path, _ = written
        lines = path.read_text().splitlines()
        assert lines[0] == "# generated by larvix.layout.lef (make lef) from build/gds/ampdac.gds; do not edit"
        start = lines.index("VERSION 5.8 ;")
        assert all(line.startswith("#") for line in lines[:start])
        assert lines[start:start + 3] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']

    @pytest.mark.parametrize("plant, match", [
        (lambda t: re.sub(r"  PIN D\[3\]\n.*?  END D\[3\]\n", "", t, flags=re.S), "pins"),
        (lambda t: re.sub(r"(  PIN CLK\n.*?LAYER )Metal2", r"\1Metal3", t, flags=re.S), "CLK"),
        (lambda t: re.sub(r"SIZE ([\d.]+)", lambda m: f"SIZE {float(m[1]) + 0.005:.3f}", t), "size"),
        (lambda t: re.sub(r"(RECT [-\d. ]+) ;", r"\1", t, count=1), "ERROR"),
    ], ids=["pin removed", "pin on another layer", "size one step off", "syntax"])
    def test_planted_faults_fail(self, written, tmp_path, plant, match):
        path, facts = written
        planted = tmp_path / "ampdac.lef"
        planted.write_text(plant(path.read_text()))
        assert planted.read_text() != path.read_text()
        with pytest.raises(AssertionError, match=match):
            check(read_back(planted, tmp_path), facts)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(AssertionError, match="does not exist"):
        read_back(tmp_path / "absent.lef", tmp_path)


def tiny(tmp_path, label_layer, pin_layer, point=(1000, 1000)):
    """A cell ampdac of one Metal2 box, a pin box and one label."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ampdac")
    top.shapes(ly.layer(10, 0)).insert(db.Box(0, 0, 2000, 2000))
    top.shapes(ly.layer(*pin_layer)).insert(db.Box(0, 0, 2000, 2000))
    top.shapes(ly.layer(*label_layer)).insert(db.Text("CLK", db.Trans(db.Point(*point))))
    path = tmp_path / "tiny.gds"
    ly.write(str(path))
    return path


def test_label_just_off_its_pin_box_raises(tmp_path):
    with pytest.raises(LayoutError, match="CLK .* 0 pin boxes"):
        lef.abstract(tiny(tmp_path, (10, 25), (10, 2), point=(2005, 1000)), "ampdac")


def test_label_on_layer_without_lef_name_raises(tmp_path):
    with pytest.raises(LayoutError, match="no LEF layer"):
        lef.abstract(tiny(tmp_path, (1, 25), (1, 2)), "ampdac")


def test_empty_cell_fails(tmp_path, capsys):
    ly = db.Layout()
    ly.dbu = 0.001
    ly.create_cell("ampdac")
    ly.write(str(tmp_path / "empty.gds"))
    assert lef.main([str(tmp_path / "empty.gds"), "--out", str(tmp_path / "empty.lef")]) == 1
    assert "empty" in capsys.readouterr().err
    assert not (tmp_path / "empty.lef").exists()


def test_missing_gds_fails(tmp_path):
    assert lef.main([str(tmp_path / "absent.gds"), "--out", str(tmp_path / "absent.lef")]) == 1
