"""Small GDS layouts with known LU.b and wide-metal spacing results, written at test time."""

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}


class Sketch:
    """One top cell drawn in microns."""

    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, size=2.0):
        self.box(ACTIV, left, bottom, left + size, bottom + size)

    def tie(self, left, bottom, width=1.0, height=1.0, contact=True):
        self.box(ACTIV, left, bottom, left + width, bottom + height)
        self.box(PSD, left - 0.2, bottom - 0.2, left + width + 0.2, bottom + height + 0.2)
        if contact:
            self.box(CONT, left + 0.4, bottom + 0.4, left + 0.56, bottom + 0.56)

    def pair(self, metal, width, space, run, other_width=None, shift=0.0):
        """Two lines along x, the upper one shifted right, so that they run side by side for run - shift."""
        other_width = width if other_width is None else other_width
        self.box(METAL[metal], 0, 0, run, width)
        self.box(METAL[metal], shift, width + space, shift + run, width + space + other_width)

    def write(self, path):
        self.layout.write(path)
        return path


def clean(path):
    sketch = Sketch("clean")
    sketch.tie(0, 0)
    sketch.nplus(10, 0)
    sketch.nplus(-15, 5)
    sketch.box(NWELL, 30, -5, 60, 20)
    sketch.nplus(40, 5)
    sketch.box(ACTIV, 50, 5, 52, 7)
    sketch.box(PSD, 49.8, 4.8, 52.2, 7.2)
    sketch.pair("M1", 0.4, 0.22, 5)
    sketch.pair("M2", 0.5, 0.24, 5)
    sketch.pair("TM2", 6, 5, 60)
    return sketch.write(path)


def latchup(path, reach, far=True, contact=True):
    """A 20 um tall tie, and an N+ area whose far edge lies reach to its right."""
    sketch = Sketch("latchup")
    sketch.tie(0, -10, 1, 20, contact=contact)
    sketch.nplus(reach - 1, -1)
    if far:
        sketch.nplus(-17, -1)
    return sketch.write(path)


def diagonal_latchup(path, offset):
    """A small tie, and an N+ area whose far corner lies offset away along both axes."""
    sketch = Sketch("diagonal")
    sketch.tie(0, 0)
    sketch.nplus(offset - 1, offset - 1)
    return sketch.write(path)


def nwell_latchup(path):
    """P+ inside an N-well is no substrate tie, and an N+ tap inside it needs none."""
    sketch = Sketch("nwell")
    sketch.box(NWELL, -5, -5, 5, 5)
    sketch.tie(0, 0)
    sketch.nplus(-3, -3)
    sketch.nplus(8, 0)
    return sketch.write(path)


def metal_pair(path, metal, width, space, run, other_width=None, shift=0.0):
    sketch = Sketch(f"{metal.lower()}_pair")
    sketch.pair(metal, width, space, run, other_width, shift)
    return sketch.write(path)


def two_tops(path):
    sketch = Sketch("first")
    sketch.pair("M1", 0.4, 0.3, 2)
    second = sketch.layout.create_cell("second")
    second.shapes(sketch.layout.layer(*METAL["M1"])).insert(db.DBox(0, 0, 1, 1))
    return sketch.write(path)


def no_shapes(path):
    return Sketch("blank").write(path)
