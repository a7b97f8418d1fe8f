#!/usr/bin/env python3
"""Size bedro_comparator by the gm/ID method from the curves of sizing/gmid.mk."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

GMID_COLUMNS = ("l_um", "vgs_v", "id_wl_a", "gm_id_per_v")
EARLY_COLUMNS = ("l_um", "stack", "vgs_v", "gm_id_per_v", "va_v")


@dataclass
class Pair:
    name: str
    device: str
    current: float
    gm_id: float
    length: float
    stack: int = 1
    fingers: int = 1


# I_POL = tail = 50 nA and B = 1
PAIRS = (
    Pair("M1/M2", "pmos", 25e-9, 22.0, 10.0, fingers=2),
    Pair("M3/M4", "nmos", 25e-9, 17.0, 20.0, stack=2),
    Pair("M5/M6", "nmos", 25e-9, 17.0, 20.0, stack=2),
    Pair("M7/M8", "pmos", 25e-9, 17.0, 10.0, fingers=2),
    Pair("M9/M10", "pmos", 50e-9, 17.0, 4.0, fingers=2),
)

WIDTH_GRID = 0.01
MIN_WIDTH = 0.15


# curve files

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such curve file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != columns:
            raise ValueError(f"{path}: expected columns {','.join(columns)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = tuple(float(row[name]) for name in columns)
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: not a finite number")
            rows.append(dict(zip(columns, values)))
    if len(rows) < 2:
        raise ValueError(f"{path}: too few points")
    return rows


def select(rows, length, stack=None):
    chosen = [row for row in rows
              if math.isclose(row["l_um"], length, rel_tol=1e-6)
              and (stack is None or row["stack"] == stack)]
    if len(chosen) < 2:
        raise ValueError(f"no curve at L = {length} um")
    return chosen


def nearest_length(rows, length):
    """Longest swept L not above the request. Longer devices are on the long-channel plateau."""
    lengths = sorted({row["l_um"] for row in rows})
    shorter = [value for value in lengths if value <= length * (1 + 1e-9)]
    if not shorter:
        raise ValueError(f"L = {length} um is below the swept range")
    return shorter[-1]


# interpolation

def interpolate(x, xs, ys):
    points = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x:g} lies outside {points[0][0]:g} to {points[-1][0]:g}")


def falling_branch(rows, key):
    """Points from the gm/ID peak towards strong inversion, where gm/ID is monotonic."""
    peak = max(range(len(rows)), key=lambda index: rows[index][key])
    branch = rows[peak:]
    for before, after in zip(branch, branch[1:]):
        if after[key] > before[key]:
            raise ValueError("gm/ID is not monotonic past its peak")
    return branch


def current_per_square(curve, gm_id):
    """ID/(W/L) at a gm/ID, interpolated in log(ID/(W/L))."""
    branch = falling_branch(curve, "gm_id_per_v")
    xs = [row["gm_id_per_v"] for row in branch]
    ys = [math.log(row["id_wl_a"]) for row in branch]
    return math.exp(interpolate(gm_id, xs, ys))


def early_voltage(curve, gm_id):
    branch = falling_branch(curve, "gm_id_per_v")
    xs = [row["gm_id_per_v"] for row in branch]
    ys = [row["va_v"] for row in branch]
    return interpolate(gm_id, xs, ys)


# inversion coefficient

def specific_current(curve):
    """Ispec where the weak-inversion asymptote gm/ID = G0 meets gm/ID = K/sqrt(ID/(W/L)).

    G0 is the peak of the curve and K is the median of gm/ID*sqrt(ID/(W/L)) over
    the points below G0/4, where the square law holds.
    """
    plateau = max(row["gm_id_per_v"] for row in curve)
    strong = sorted(row["gm_id_per_v"] * math.sqrt(row["id_wl_a"])
                    for row in curve if row["gm_id_per_v"] < plateau / 4)
    if not strong:
        raise ValueError("curve does not reach strong inversion")
    coefficient = strong[len(strong) // 2]
    return (coefficient / plateau) ** 2


def inversion_coefficient(id_wl, ispec):
    return id_wl / ispec


# circuit arithmetic

def aspect_ratio(current, id_wl):
    return current / id_wl


def device_width(ratio, length, fingers=1):
    width = ratio * length / fingers
    return max(MIN_WIDTH, round(width / WIDTH_GRID) * WIDTH_GRID)


def mirror_gain(ratio_out, ratio_in):
    return ratio_out / ratio_in


def parallel(first, second):
    return first * second / (first + second)


# equation (3) of AGSPICE, "Evolvable system based on genetic algorithms integrated with SPICE,
# applied to a CMOS operational transconductance amplifier" (translated from Portuguese), section 2
def open_loop_gain(gain_b, gm_id_input, va6, va8):
    return gain_b * gm_id_input * parallel(va6, va8)


def decibels(ratio):
    return 20 * math.log10(ratio)


# report

def size_pair(pair, gmid_rows, early_rows):
    curve_length = nearest_length(gmid_rows, pair.length)
    curve = select(gmid_rows, curve_length)
    id_wl = current_per_square(curve, pair.gm_id)
    ratio = aspect_ratio(pair.current, id_wl)
    width = device_width(ratio, pair.length, pair.fingers)
    early_length = pair.length
    early_curve = select(early_rows, early_length, pair.stack)
    return {
        "pair": pair,
        "curve_length": curve_length,
        "id_wl": id_wl,
        "ratio": ratio,
        "width": width,
        "drawn_ratio": width * pair.fingers / pair.length,
        "ic": inversion_coefficient(id_wl, specific_current(curve)),
        "va": early_voltage(early_curve, pair.gm_id),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curves", default="build/gmid", help="folder of the CSV curves")
    args = parser.parse_args(argv)

    folder = Path(args.curves)
    gmid = {device: read_table(folder / f"gmid_{device}.csv", GMID_COLUMNS) for device in ("nmos", "pmos")}
    early = {device: read_table(folder / f"early_{device}.csv", EARLY_COLUMNS) for device in ("nmos", "pmos")}
    sized = {pair.name: size_pair(pair, gmid[pair.device], early[pair.device]) for pair in PAIRS}

    print(f"{'pair':7} {'type':4} {'ID nA':>6} {'gm/ID':>6} {'ID/(W/L) nA':>11} {'W/L':>7} "
          f"{'W um':>5} {'L um':>5} {'devices':>16} {'IC':>6} {'VA V':>6}")
    for result in sized.values():
        pair = result["pair"]
        if pair.stack > 1:
            devices = f"{pair.stack} x L {pair.length / pair.stack:g} series"
        else:
            devices = f"{pair.fingers} x W {result['width']:.2f}"
        print(f"{pair.name:7} {pair.device:4} {pair.current * 1e9:6.1f} {pair.gm_id:6.1f} "
              f"{result['id_wl'] * 1e9:11.1f} {result['ratio']:7.4f} "
              f"{result['width'] * pair.fingers:5.2f} {pair.length:5.2f} {devices:>16} "
              f"{result['ic']:6.2f} {result['va']:6.1f}")

    gain_b = mirror_gain(sized["M5/M6"]["drawn_ratio"], sized["M3/M4"]["drawn_ratio"])
    va6 = sized["M5/M6"]["va"]
    va8 = sized["M7/M8"]["va"]
    avo = open_loop_gain(gain_b, sized["M1/M2"]["pair"].gm_id, va6, va8)
    print()
    print(f"B = {gain_b:.3f}")
    print(f"VA6 = {va6:.1f} V, VA8 = {va8:.1f} V")
    print(f"Avo = {avo:.0f} V/V = {decibels(avo):.1f} dB")
    for result in sized.values():
        if result["curve_length"] != result["pair"].length:
            print(f"note: {result['pair'].name} read the L = {result['curve_length']:g} um gm/ID curve")
    return 0


if __name__ == "__main__":
    sys.exit(main())
