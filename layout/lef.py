#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

# kit LEF routing layers and their GDS numbers (drawing 0, filler 22, label 25)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
DRAWING = 0
FILLER = 22
LABEL = 25
BOUNDARY = (189, 4)
DATABASE_MICRONS = 1000

KINDS = {"input": ("INPUT", "SIGNAL"), "output": ("OUTPUT", "SIGNAL"),
         "supply": ("INOUT", "POWER"), "ground": ("INOUT", "GROUND")}

# ports of bedro: name, kind, metals its label may sit on
SUPPLY_METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
SIGNAL_METALS = ("Metal2", "Metal3")
PINS = [
    ("vdd", "supply", SUPPLY_METALS),
    ("vss", "ground", SUPPLY_METALS),
    ("en", "input", SIGNAL_METALS),
    *[(f"trim{bit}", "input", SIGNAL_METALS) for bit in range(5)],
    ("clk", "output", SIGNAL_METALS),
    ("ready", "output", SIGNAL_METALS),
]


class AbstractError(Exception):
    pass


def parse_pin(text):
    fields = text.split(":")
    if len(fields) != 3 or fields[1] not in KINDS:
        raise argparse.ArgumentTypeError(f"pin {text!r} is not NAME:{'|'.join(KINDS)}:METAL[,METAL]")
    metals = tuple(fields[2].split(","))
    unknown = [metal for metal in metals if metal not in METALS]
    if unknown:
        raise argparse.ArgumentTypeError(f"pin {fields[0]} names unknown metal {unknown[0]}")
    return fields[0], fields[1], metals


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise AbstractError(f"cannot read {path}: {str(error).splitlines()[0]}")
    if not layout.has_cell(name):
        raise AbstractError(f"{path} has no top cell {name}")
    return layout, layout.cell(name)


def metal(layout, cell, number, datatypes):
    region = db.Region()
    for datatype in datatypes:
        index = layout.find_layer(number, datatype)
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def labels(layout, cell):
    """Labels in the top cell alone, as (text, metal, point)."""
    found = []
    for name, number in METALS.items():
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.append((text.string, name, db.Point(text.x, text.y)))
    return found


def frame(layout, cell):
    index = layout.find_layer(*BOUNDARY)
    if index is not None and not cell.shapes(index).is_empty():
        return db.Region(cell.shapes(index)).bbox()
    return cell.bbox()


def pin_shapes(layout, cell, pins):
    """Each pin's metal: every merged polygon of the flattened cell that its labels sit on."""
    drawn = {name: metal(layout, cell, number, [DRAWING]) for name, number in METALS.items()}
    found = labels(layout, cell)
    shapes = {}
    for pin, _, allowed in pins:
        own = [(name, point) for text, name, point in found if text == pin]
        if not own:
            raise AbstractError(f"pin {pin} has no label on {' or '.join(allowed)}")
        for name, point in own:
            if name not in allowed:
                raise AbstractError(f"pin {pin} is labelled on {name}, which it may not use ({' '.join(allowed)})")
            spot = db.Region(db.Box(point, point).enlarged(1, 1))
            under = drawn[name].interacting(spot)
            if under.is_empty():
                x, y = point.x * layout.dbu, point.y * layout.dbu
                raise AbstractError(f"label {pin} at ({x:g}, {y:g}) sits on no {name}")
            shapes.setdefault(pin, {}).setdefault(name, db.Region()).insert(under)
    return shapes


def microns(value, dbu):
    return f"{value * dbu:.4f}".rstrip("0").rstrip(".")


def geometry(region, dbu, indent):
    lines = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if piece.is_box():
                box = piece.bbox()
                corners = [box.left, box.bottom, box.right, box.top]
                lines.append(f"{indent}RECT {' '.join(microns(value, dbu) for value in corners)} ;")
            else:
                points = [microns(value, dbu) for point in piece.each_point() for value in (point.x, point.y)]
                lines.append(f"{indent}POLYGON {' '.join(points)} ;")
    return lines


def abstract(layout, cell, pins):
    dbu = layout.dbu
    box = frame(layout, cell)
    if box.empty():
        raise AbstractError(f"top cell {cell.name} is empty")
    shapes = pin_shapes(layout, cell, pins)

    # geometry keeps the cell's own coordinates and ORIGIN moves the frame's corner to 0 0, as the LEF
    # reference defines it. KLayout's DEF reader places the GDS without ORIGIN, so draw a macro from 0 0.
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "UNITS", f"  DATABASE MICRONS {DATABASE_MICRONS} ;", "END UNITS", "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {microns(-box.left, dbu)} {microns(-box.bottom, dbu)} ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {microns(box.width(), dbu)} BY {microns(box.height(), dbu)} ;",
             "  SYMMETRY X Y ;"]

    # pins
    for pin, kind, _ in pins:
        direction, use = KINDS[kind]
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name in METALS:
            if name in shapes[pin]:
                lines.append(f"      LAYER {name} ;")
                lines += geometry(shapes[pin][name], dbu, "        ")
        lines += ["    END", f"  END {pin}"]

    # obstructions
    # the pins' polygons are cut out of OBS, because a router takes metal under OBS as blocked
    obstructions = []
    for name, number in METALS.items():
        rest = metal(layout, cell, number, [DRAWING, FILLER])
        for own in shapes.values():
            if name in own:
                rest -= own[name]
        if not rest.is_empty():
            obstructions.append(f"    LAYER {name} ;")
            obstructions += geometry(rest, dbu, "      ")
    if obstructions:
        lines += ["  OBS", *obstructions, "  END"]

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a GDS top cell.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cell", help="top cell, by default the GDS file's name")
    parser.add_argument("--pin", action="append", type=parse_pin, metavar="NAME:KIND:METALS",
                        help="a pin in place of the bedro table, for example inp:input:Metal2,Metal3")
    options = parser.parse_args()
    name = options.cell or os.path.splitext(os.path.basename(options.gds))[0]

    try:
        layout, cell = load(options.gds, name)
        text = abstract(layout, cell, options.pin or PINS)
    except AbstractError as error:
        sys.exit(f"lef: {error}")

    os.makedirs(os.path.dirname(os.path.abspath(options.lef)), exist_ok=True)
    with open(options.lef, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
