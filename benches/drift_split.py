#!/usr/bin/env python3
"""The frequency drift over 0 to 70 C at 1.2 V with the corner's best code, split into its terms.

Each term is a group of devices held at 27 C (the kit's trise on each instance) while the rest
of the circuit goes to 0 C or 70 C. A term's share is the drift of the whole circuit less the
drift with that group held.
"""

import csv
import os
import re
import sys

sys.path.insert(0, os.getcwd())

from meas import drift  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402
from benches.trim import NOMINAL_CODE, frequency, search  # noqa: E402

VDD = 1.2
ROOM = 27.0
ENDS = (0.0, 70.0)
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}

# term: the device models of each cell held at 27 C. The reference and its copies are held
# together, because a mirror whose halves sit at different temperatures no longer copies.
GROUPS = {
    "r2": {"bedro_timing": {"rppd"}},
    "switches": {"bedro_timing": MOS},
    "comparators": {"bedro_comparator": MOS},
    "latch": {"bedro_latch": MOS},
    "current": {"bedro_bias": MOS | {"rppd"}, "bedro_mirror": MOS},
}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def model_of(line):
    names = [token for token in line.split()[1:] if "=" not in token]
    return names[-1] if names else ""


def held(text, group, rise):
    """The cells' netlist with every instance of the group's models inside its cells given
    trise = rise."""
    lines, inside, count = [], None, 0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside in group and words and words[0][0] in "xX" and model_of(line) in group[inside]:
            line += f" trise={rise:g}"
            count += 1
        lines.append(line)
    if not count:
        raise MeasurementError(f"no instance to hold in {', '.join(group)}")
    return "\n".join(lines) + "\n", count


def main():
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = handle.read()

    # best code at 27 C, predicted from code 13
    hertz, delay = frequency(f"code{NOMINAL_CODE}_27C", NOMINAL_CODE, ROOM, VDD)
    frequencies, delays = {NOMINAL_CODE: hertz}, {NOMINAL_CODE: delay}
    start = drift.predicted_code(1 / hertz, NOMINAL_CODE, delay)
    code = search(ROOM, VDD, frequencies, delays, start)
    reference = frequencies[code]

    rows = []
    for temp in ENDS:
        whole, whole_delay = frequency(f"code{code}_{temp:g}C", code, temp, VDD)
        change = 100 * (whole / reference - 1)
        rows.append((temp, "whole", whole, whole_delay, change, change))
        for name, group in GROUPS.items():
            text, _ = held(cells, group, ROOM - temp)
            path = os.path.join(os.environ["SIGNOFF_DIR"], f"cells_{name}_{temp:g}C.spice")
            with open(path, "w") as handle:
                handle.write(text)
            hertz, delay = frequency(f"{name}_{temp:g}C", code, temp, VDD, path)
            held_change = 100 * (hertz / reference - 1)
            rows.append((temp, name, hertz, delay, held_change, change - held_change))

    with open(os.path.join(os.environ["SIGNOFF_DIR"], "drift_split.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "held", "freq_hz", "td_s", "change_pct", "share_pct"])
        writer.writerows(rows)

    print(f"code = {code}")
    print(f"freq_khz = {reference / 1e3:.4f}")
    print(f"td_us = {delays[code] * 1e6:.4f}")
    for temp, group, _, delay, _, share in rows:
        side = "cold" if temp < ROOM else "hot"
        print(f"{group}_{side}_pct = {share:.4f}")
        if group == "whole":
            print(f"td_{side}_us = {delay * 1e6:.4f}")
    for side, temp in zip(("cold", "hot"), ENDS):
        terms = sum(share for at, group, *_, share in rows if at == temp and group not in ("whole",))
        whole = next(share for at, group, *_, share in rows if at == temp and group == "whole")
        print(f"rest_{side}_pct = {whole - terms:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        sys.stderr.write(f"drift split failed: {error}\n")
        sys.exit(1)
