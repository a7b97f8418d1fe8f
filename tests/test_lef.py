import os
import re
import subprocess
import sys

import klayout.db as db

from tests.folder import Folder

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout", "lef.py")
TECH_LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef",
                        "sg13g2_tech.lef")

METAL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
LABEL = 25
BOUNDARY = (189, 4)
TWO_PINS = ["en:input:Metal2", "clk:output:Metal3"]


class Sketch:
    def __init__(self, name="macro"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def metal(self, name, left, bottom, right, top, cell=None):
        self.box((METAL[name], 0), left, bottom, right, top, cell)

    def label(self, name, text, x, y):
        index = self.layout.layer(METAL[name], LABEL)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(path)
        return path


def two_pins():
    """en on Metal2 at the left edge, clk on Metal3 at the right, and two unlabelled wires."""
    sketch = Sketch()
    sketch.metal("Metal2", 0, 4, 0.5, 6)
    sketch.label("Metal2", "en", 0.25, 5)
    sketch.metal("Metal3", 9.5, 2, 10, 3)
    sketch.label("Metal3", "clk", 9.75, 2.5)
    sketch.metal("Metal1", 1, 0, 9, 0.3)
    sketch.metal("Metal2", 2, 8, 3, 9)
    return sketch


def parse(text):
    """SIZE, ORIGIN, each PIN's direction, use and rectangles per layer, and the OBS rectangles per layer."""
    result = {"pins": {}, "obs": {}}
    shapes = None
    layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            result["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "ORIGIN":
            result["origin"] = (float(words[1]), float(words[2]))
        elif words[0] == "PIN":
            pin = result["pins"][words[1]] = {"layers": {}}
            shapes = pin["layers"]
        elif words[0] in ("DIRECTION", "USE"):
            pin[words[0].lower()] = words[1]
        elif words[0] == "OBS":
            shapes = result["obs"]
        elif words[0] == "LAYER":
            layer = shapes.setdefault(words[1], set())
        elif words[0] == "RECT":
            layer.add(tuple(round(float(value), 4) for value in words[1:5]))
    return result


def area(rectangles):
    return round(sum((right - left) * (top - bottom) for left, bottom, right, top in rectangles), 6)


def extent(rectangles):
    return (min(r[0] for r in rectangles), min(r[1] for r in rectangles),
            max(r[2] for r in rectangles), max(r[3] for r in rectangles))


class LefTest(Folder):
    def write_lef(self, sketch, pins, cell=None):
        gds = sketch.write(self.path("macro.gds"))
        lef = self.path("macro.lef")
        command = [sys.executable, SCRIPT, gds, lef] + [f"--pin={pin}" for pin in pins]
        if cell:
            command.append(f"--cell={cell}")
        result = subprocess.run(command, capture_output=True, text=True)
        text = None
        if os.path.exists(lef):
            with open(lef) as handle:
                text = handle.read()
        return result, text

    def abstract(self, sketch, pins=TWO_PINS):
        result, text = self.write_lef(sketch, pins)
        self.assertEqual(result.returncode, 0, result.stderr)
        return parse(text)

    def assertFails(self, sketch, pins, *words, cell=None):
        result, text = self.write_lef(sketch, pins, cell)
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(text)
        message = result.stderr.strip()
        self.assertEqual(len(message.splitlines()), 1, message)
        for word in words:
            self.assertIn(word, message)

    # normal abstract
    def test_size_from_layout(self):
        lef = self.abstract(two_pins())
        self.assertEqual(lef["size"], (10, 9))
        self.assertEqual(lef["origin"], (0, 0))

    def test_pins_on_their_metals(self):
        lef = self.abstract(two_pins())
        self.assertEqual(lef["pins"]["en"], {"direction": "INPUT", "use": "SIGNAL",
                                             "layers": {"Metal2": {(0, 4, 0.5, 6)}}})
        self.assertEqual(lef["pins"]["clk"], {"direction": "OUTPUT", "use": "SIGNAL",
                                              "layers": {"Metal3": {(9.5, 2, 10, 3)}}})

    def test_unlabelled_wires_are_obstructions(self):
        lef = self.abstract(two_pins())
        self.assertEqual(lef["obs"], {"Metal1": {(1, 0, 9, 0.3)}, "Metal2": {(2, 8, 3, 9)}})

    def test_touching_metal_joins_the_pin(self):
        sketch = two_pins()
        leaf = sketch.layout.create_cell("leaf")
        sketch.metal("Metal2", 0, 0.8, 4.5, 1.2, leaf)
        sketch.top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(0.5, 4)))
        lef = self.abstract(sketch)
        rectangles = lef["pins"]["en"]["layers"]["Metal2"]
        self.assertEqual(extent(rectangles), (0, 4, 5, 6))
        self.assertEqual(area(rectangles), 2.8)
        self.assertEqual(lef["obs"]["Metal2"], {(2, 8, 3, 9)})

    def test_size_from_boundary_with_origin_moved(self):
        sketch = two_pins()
        sketch.box(BOUNDARY, -1, -2, 12, 10)
        lef = self.abstract(sketch)
        self.assertEqual(lef["size"], (13, 12))
        self.assertEqual(lef["origin"], (1, 2))
        self.assertEqual(lef["pins"]["en"]["layers"], {"Metal2": {(0, 4, 0.5, 6)}})
        self.assertEqual(lef["obs"]["Metal1"], {(1, 0, 9, 0.3)})

    def test_kit_layer_names_and_units(self):
        sketch = Sketch()
        for step, name in enumerate(METAL):
            sketch.metal(name, 10 * step, 0, 10 * step + 6, 6)
        sketch.metal("Metal2", 0, 10, 1, 11)
        sketch.label("Metal2", "en", 0.5, 10.5)
        result, text = self.write_lef(sketch, ["en:input:Metal2"])
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(TECH_LEF) as handle:
            tech = handle.read()
        routing = set(re.findall(r"^LAYER\s+(\S+)\s+TYPE\s+ROUTING\b", tech, re.MULTILINE))
        self.assertEqual(set(parse(text)["obs"]), routing)
        units = re.search(r"DATABASE MICRONS (\d+)", tech).group(1)
        self.assertIn(f"DATABASE MICRONS {units} ;", text)

    # refusals
    def test_missing_label_fails(self):
        self.assertFails(two_pins(), TWO_PINS + ["ready:output:Metal2,Metal3"], "ready")

    def test_label_on_wrong_metal_fails(self):
        sketch = two_pins()
        sketch.metal("Metal2", 9.5, 2, 10, 3)
        sketch.label("Metal2", "clk", 9.75, 2.5)
        self.assertFails(sketch, TWO_PINS, "clk", "Metal2")

    def test_label_off_metal_fails(self):
        sketch = two_pins()
        sketch.label("Metal3", "clk", 5, 5)
        self.assertFails(sketch, TWO_PINS, "clk")

    def test_missing_top_cell_fails(self):
        self.assertFails(two_pins(), TWO_PINS, "bedro", cell="bedro")

    def test_default_table_is_bedro(self):
        self.assertFails(two_pins(), [], "vdd")
