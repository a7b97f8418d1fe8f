#!/usr/bin/env python3
import os
import sys

import klayout.db as db

# layer numbers and derived layers from the SG13G2 layout rules, chapters 2 and 4.2
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

LATCHUP_REACH = 20.0

# rule, metal, line wider than, run longer than, minimum space (um)
WIDE_SPACING = [("M1.e", "M1", 0.3, 1.0, 0.22), ("M1.f", "M1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_SPACING += [(f"M{number}.e", f"M{number}", 0.39, 1.0, 0.24),
                     (f"M{number}.f", f"M{number}", 10.0, 10.0, 0.6)]
WIDE_SPACING.append(("TM2.bR", "TM2", 5.0, 50.0, 5.0))

GDS_HEADER = b"\x00\x06\x00\x02"
MARKERS_SHOWN = 10


class LayoutError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise LayoutError("no such file")
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise LayoutError(f"unreadable ({error.strerror})")
    if header != GDS_HEADER:
        raise LayoutError("empty or not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"unreadable GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise LayoutError(f"top cell {tops[0].name} holds no shapes")
    return layout, tops[0]


def latchup(layer, dbu):
    activ = layer(ACTIV)
    nplus = activ - (layer(PSD) + layer(NSD_BLOCK)) + (activ & layer(NSD))
    outside_pwell = layer(NWELL) + layer(PWELL_BLOCK) - layer(PWELL)
    substrate_nplus = nplus - outside_pwell
    ties = ((activ & layer(PSD)) - outside_pwell).interacting(layer(CONT))

    # an inscribed 256-gon, so the reach falls short of 20 um by 1.5 nm at most
    radius = round(LATCHUP_REACH / dbu)
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 256)
    reach = ties.minkowski_sum(disc).merged()
    return (substrate_nplus - reach).merged()


def wide_spacing(metal, width, run, space, dbu):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # outer edges of the wide parts only, not the cuts where a line narrows
    wide_edges = wide.edges() & metal.edges()
    pairs = wide_edges.separation_check(metal.edges(), round(space / dbu), False, db.Metrics.Projection,
                                        None, round(run / dbu) + 1, None)
    return pairs.polygons().merged()


def measure(layout, top):
    dbu = layout.dbu

    def layer(number):
        index = layout.find_layer(*number)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    results = [("LU.b", latchup(layer, dbu))]
    for rule, name, width, run, space in WIDE_SPACING:
        results.append((rule, wide_spacing(layer(METALS[name]), width, run, space, dbu)))
    return results


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2

    failed = False
    for path in paths:
        name = os.path.splitext(os.path.basename(path))[0]
        try:
            layout, top = load(path)
        except LayoutError as error:
            print(f"{path}: {error}", file=sys.stderr)
            failed = True
            continue

        for rule, markers in measure(layout, top):
            print(f"{name} {rule} {markers.count()}")
            for marker in list(markers.each())[:MARKERS_SHOWN]:
                print(f"{name} {rule} at {marker.bbox().to_dtype(layout.dbu)}", file=sys.stderr)
            failed = failed or not markers.is_empty()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
