#!/usr/bin/env python3
"""Sweeps of the real-number model over every code, supply and temperature of each corner."""

import glob
import math
import os
import re
import subprocess
import sys
import tempfile
import textwrap
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.drift import TARGET_HZ, best_code, error_pct, largest_change_pct  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = range(32)
SUPPLIES = tuple(round(1.08 + 0.03 * step, 2) for step in range(9))
TEMPERATURES = (0.0, 10.0, 20.0, 27.0, 30.0, 40.0, 50.0, 60.0, 70.0)
NOMINAL_CODE = 13
NOMINAL = (1.2, 27.0)
SOURCES = ("model/sweep_tb.sv", "model/bedro.sv", "logic/bedro_ready.sv")
WORKERS = 3


def coefficient_files(runs):
    files = {os.path.basename(os.path.dirname(path)): path
             for path in glob.glob(os.path.join(runs, "spec", "model", "*", "bedro_coefficients.svh"))}
    if not files:
        raise MeasurementError(f"no coefficient file under {runs}/spec/model")
    missing = [corner for corner in CORNERS if corner not in files]
    if missing:
        raise MeasurementError(f"no coefficient file of {', '.join(missing)} under {runs}/spec/model")
    return files


def corner_point(path):
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in ("VDD_CORNER", "T_CORNER"):
        match = re.search(rf"(?m)^localparam real {name} = (\S+);$", text)
        if not match:
            raise MeasurementError(f"{path} has no {name}")
        values[name] = float(match.group(1))
    point = (round(values["VDD_CORNER"], 2), values["T_CORNER"])
    if point[0] not in SUPPLIES or point[1] not in TEMPERATURES:
        raise MeasurementError(f"the corner point {point} of {path} is not on the sweep grid")
    return point


def sweep(corner, path, out):
    table = os.path.join(out, f"model_{corner}.csv")
    budget = os.path.join(out, f"budget_{corner}.csv")
    for stale in (table, budget):
        if os.path.exists(stale):
            os.remove(stale)
    with tempfile.TemporaryDirectory() as work:
        binary = os.path.join(work, "sweep")
        compiled = subprocess.run(["iverilog", "-g2012", "-I", os.path.dirname(path), "-o", binary,
                                   *[os.path.join(ROOT, source) for source in SOURCES]],
                                  capture_output=True, text=True)
        if compiled.returncode:
            raise MeasurementError(f"iverilog failed at {corner}: {compiled.stdout}{compiled.stderr}")
        run = subprocess.run(["vvp", "-n", binary, f"+out={table}", f"+budget={budget}"],
                             capture_output=True, text=True)
    if run.returncode or "FATAL" in run.stdout:
        raise MeasurementError(f"the sweep failed at {corner}: {run.stdout}{run.stderr}")
    return read_sweep(table), read_budget(budget)


def rows(path, header):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0] != ",".join(header):
        raise MeasurementError(f"{path} does not begin with the header {','.join(header)}")
    parsed = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
            if len(values) != len(header) or not all(math.isfinite(value) for value in values):
                raise ValueError
            parsed.append(values)
        except ValueError:
            raise MeasurementError(f"{path}:{number} is not a line of {len(header)} numbers: {line}")
    return parsed


def read_sweep(path):
    points = {}
    for code, vdd, temp, frequency, duty in rows(path, ("code", "vdd", "temp", "frequency_hz", "duty_pct")):
        if not frequency > 0:
            raise MeasurementError(f"{path}: frequency {frequency} at code {code:g}, {vdd} V, {temp} C")
        points[(int(code), round(vdd, 2), temp)] = (frequency, duty)
    expected = {(code, vdd, temp) for code in CODES for vdd in SUPPLIES for temp in TEMPERATURES}
    if set(points) != expected or len(points) != len(expected):
        raise MeasurementError(f"{path} does not hold every code, supply and temperature once")
    return {key: frequency for key, (frequency, _) in points.items()}


def read_budget(path):
    budget = {}
    for vdd, temp, rc, delay, threshold, slope in rows(path, ("vdd", "temp", "rc_s", "td_s", "vth_v",
                                                            "slope_v_per_s")):
        budget[(round(vdd, 2), temp)] = {"rc": rc, "td": delay, "vth": threshold, "slope": slope}
    if NOMINAL not in budget:
        raise MeasurementError(f"{path} has no line at {NOMINAL[0]} V, {NOMINAL[1]} C")
    return budget


def figures(frequency, budget, point):
    at_nominal = {code: frequency[(code, *NOMINAL)] for code in CODES}
    best = best_code({code: error_pct(value) for code, value in at_nominal.items()})
    reference = at_nominal[best]
    over_temperature = [frequency[(best, NOMINAL[0], temp)] for temp in TEMPERATURES if temp != NOMINAL[1]]
    over_supply = [frequency[(best, vdd, NOMINAL[1])] for vdd in SUPPLIES if vdd != NOMINAL[0]]
    worst = max((error_pct(frequency[(best, vdd, temp)]) for vdd in SUPPLIES for temp in TEMPERATURES), key=abs)
    rising = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES
              if any(frequency[(code + 1, vdd, temp)] >= frequency[(code, vdd, temp)] for code in CODES[:-1])]

    # the sweep and the core's own functions must agree at the nominal code
    part = budget[NOMINAL]
    half = part["rc"] + part["td"]
    nominal = at_nominal[NOMINAL_CODE]
    if abs(nominal * 2 * half - 1) > 1e-6:
        raise MeasurementError(f"the sweep gives {nominal:.3f} Hz at code {NOMINAL_CODE}, the budget "
                               f"{1 / (2 * half):.3f} Hz")

    return {
        "point": point,
        "own": frequency[(NOMINAL_CODE, *point)],
        "nominal": nominal,
        "best": best,
        "best_error": error_pct(reference),
        "temperature_drift": largest_change_pct(reference, over_temperature),
        "supply_drift": largest_change_pct(reference, over_supply),
        "worst_error": worst,
        "rising": rising,
        "span_up": 100 * (at_nominal[0] / nominal - 1),
        "span_down": 100 * (1 - at_nominal[31] / nominal),
        "nominal_error": error_pct(nominal),
        "rc_share": 100 * part["rc"] / half,
        "td_share": 100 * part["td"] / half,
        "slope": part["slope"],
        "offset_shift": 1e-3 / part["slope"],
        "offset_share": 100 * 1e-3 / part["slope"] / half,
    }


def summary(runs, results):
    corners = list(results)

    def table(lines):
        text = "| Figure | " + " | ".join(corners) + " |\n"
        text += "|---|" + "---|" * len(corners) + "\n"
        for label, cell in lines:
            text += f"| {label} | " + " | ".join(cell(results[corner]) for corner in corners) + " |\n"
        return text

    def monotonic(result):
        if not result["rising"]:
            return "yes"
        return f"no, at {len(result['rising'])} of {len(SUPPLIES) * len(TEMPERATURES)} points"

    trim = table([
        ("Supply and temperature of the corner", lambda r: f"{r['point'][0]:.2f} V, {r['point'][1]:g} C"),
        ("Code 13 at the corner's supply and temperature (Hz)", lambda r: f"{r['own']:.1f}"),
        ("Code 13 at 1.2 V, 27 C (Hz)", lambda r: f"{r['nominal']:.1f}"),
        ("Best code at 1.2 V, 27 C", lambda r: f"{r['best']}"),
        ("Error of the best code (%)", lambda r: f"{r['best_error']:+.3f}"),
        ("Largest change over 0 to 70 C at 1.2 V, best code (%)", lambda r: f"{r['temperature_drift']:+.3f}"),
        ("Largest change over 1.08 to 1.32 V at 27 C, best code (%)", lambda r: f"{r['supply_drift']:+.3f}"),
        ("Worst error over the grid, best code (%)", lambda r: f"{r['worst_error']:+.3f}"),
        ("Frequency falls with code at every point", monotonic),
        ("Span from code 13 to code 0 (%)", lambda r: f"{r['span_up']:.2f}"),
        ("Span from code 13 to code 31 (%)", lambda r: f"{r['span_down']:.2f}"),
    ])
    budget = table([
        ("Error from 32.768 kHz (%)", lambda r: f"{r['nominal_error']:+.3f}"),
        ("Ramp R2 C ithr/ichg (% of the period)", lambda r: f"{r['rc_share']:.2f}"),
        ("Comparator and latch delay td (% of the period)", lambda r: f"{r['td_share']:.2f}"),
        ("Ramp slope at vth (V/ms)", lambda r: f"{1e-3 * r['slope']:.2f}"),
        ("Half-period shift for 1 mV of comparator offset (ns)", lambda r: f"{1e9 * r['offset_shift']:.1f}"),
        ("The same shift (% of the half period)", lambda r: f"{r['offset_share']:.3f}"),
    ])
    introduction = textwrap.fill(
        f"The real-number model (`model/bedro.sv`) was run in Icarus by `model/sweep_tb.sv` with the "
        f"coefficients of each corner from `{runs}/spec/model`. The sweep covers every trim code from 0 to "
        f"31, the supplies from 1.08 to 1.32 V in steps of 30 mV and the temperatures 0, 10, 20, 27, 30, "
        f"40, 50, 60 and 70 C. At each point the frequency is measured over two periods of clk, after two "
        f"periods that let the new point settle. Errors are taken from {TARGET_HZ:g} Hz, and a change with "
        f"the best code held is the largest one from its frequency at 1.2 V and 27 C.", 100)
    return f"""# Model sweeps

{introduction}

## Frequency and trim

{trim}
## Error budget at code 13

The figures hold at 1.2 V and 27 C. Each half period is the ramp R2 C ithr/ichg plus the delay td
of the comparator and the latch, both from the functions of the model's core. A comparator offset
Vos moves a half period by Vos divided by the ramp slope.

{budget}"""


COMPARED = re.compile(r"(?m)^code (\d+), ([\d.]+) V, ([\d.]+) C: model ([\d.]+) Hz, "
                      r"transistors ([\d.]+) Hz, ([+-][\d.]+) %$")


def compared(runs, out):
    """The points at which each corner's model bench compared the model with the transistors."""
    rows = []
    for corner in CORNERS:
        path = os.path.join(runs, "spec", "model", corner, "command.log")
        try:
            with open(path) as handle:
                found = COMPARED.findall(handle.read())
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error.strerror}")
        if len(found) != 5:
            raise MeasurementError(f"{path} holds {len(found)} compared points, not 5")
        rows += [(corner,) + point for point in found]
    with open(os.path.join(out, "compared.csv"), "w") as handle:
        handle.write("corner,code,vdd,temp,model_hz,transistors_hz,error_pct\n")
        handle.writelines(",".join(row) + "\n" for row in rows)


def main(runs, out):
    files = coefficient_files(runs)
    os.makedirs(out, exist_ok=True)
    if os.path.exists(os.path.join(out, "summary.md")):
        os.remove(os.path.join(out, "summary.md"))
    points = {corner: corner_point(path) for corner, path in files.items()}
    order = list(CORNERS) + sorted(set(files) - set(CORNERS))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweeps = {corner: pool.submit(sweep, corner, files[corner], out) for corner in order}
        results = {corner: figures(*sweeps[corner].result(), points[corner]) for corner in order}
    with open(os.path.join(out, "summary.md"), "w") as handle:
        handle.write(summary(runs, results))
    compared(runs, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.stderr.write("usage: model/records.py CORNER_RUNS_FOLDER OUT_FOLDER\n")
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except (MeasurementError, OSError) as error:
        sys.stderr.write(f"model records failed: {error}\n")
        sys.exit(1)
