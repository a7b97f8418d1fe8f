#!/usr/bin/env python3
"""Trim search on the whole circuit, then the drift with the best code held."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())

from meas import drift, osc  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

DECK = "benches/osc.sp"
NOMINAL_CODE = 13
SEARCH_RUNS = 6
SPAN_CODES = (0, 31)


class Options:
    def __init__(self, file, stop, vdd):
        self.file, self.stop, self.vdd = file, stop, vdd


def corner_header(temp, vdd):
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise MeasurementError("the corner header has no single .temp and .param vdd line")
    return text


def project_text(path):
    """The file with every .include of a project file written out in its place."""
    with open(path) as handle:
        text = handle.read()
    return re.sub(r"(?m)^\.include \$ROOT/(\S+)$", lambda match: project_text(match.group(1)), text)


def bench_body(code):
    body = project_text(DECK).split("\n", 1)[1].replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    body, codes = re.subn(r"(?m)^\.param code=\d+", f".param code={code}", body)
    stop = re.search(r"(?m)^\.param .*\bstop=(\d+)u\b", body)
    if codes != 1 or not stop or "$ROOT" in body:
        raise MeasurementError(f"{DECK} has no single .param code line, no stop time in us, or an unread include")
    return body, float(stop.group(1)) * 1e-6


def run_deck(name, title, temp, vdd, body):
    """Writes a deck of the cells at this supply and temperature into a folder of its own and runs
    it; returns the folder and the exit status of ngspice."""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{title}\n")
        handle.write(corner_header(temp, vdd))
        handle.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        handle.write(body + "\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder, status.returncode


def frequency(name, code, temp, vdd):
    body, stop = bench_body(code)
    folder, status = run_deck(name, f"bedro trim point {name}: code {code}, {temp} C, {vdd} V", temp, vdd, body)
    if status:
        raise MeasurementError(f"ngspice failed at {name}, see {folder}/run.log")
    figures = dict(osc.measure(Options(os.path.join(folder, "osc.dat"), stop, vdd)))
    return 1e3 * figures["freq_khz"], 1e-6 * figures["td_us"]


def search(temp, vdd):
    """Simulates codes from the prediction outward until the error changes sign; returns the best code
    and every frequency simulated, by code."""
    frequencies = {}
    delay = None

    def visit(code):
        nonlocal delay
        if code not in frequencies:
            frequencies[code], measured_delay = frequency(f"code{code}_{temp}C_{vdd}V", code, temp, vdd)
            delay = delay or measured_delay

    visit(NOMINAL_CODE)
    code = drift.predicted_code(1 / frequencies[NOMINAL_CODE], NOMINAL_CODE, delay)
    for _ in range(SEARCH_RUNS):
        visit(code)
        error = drift.error_pct(frequencies[code])
        neighbour = code + 1 if error > 0 else code - 1
        if not 0 <= neighbour <= 31:
            break
        if neighbour in frequencies:
            if drift.error_pct(frequencies[neighbour]) * error <= 0:
                break
        code = neighbour
    else:
        raise MeasurementError(f"no sign change of the error within {SEARCH_RUNS} runs")

    errors = {code: drift.error_pct(value) for code, value in frequencies.items()}
    best = drift.best_code(errors)
    return best, frequencies


def side_by_side(points):
    """Runs independent (name, code, temp, vdd) points at once; returns their frequencies in order."""
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        results = list(pool.map(lambda point: frequency(*point), points))
    return [hertz for hertz, _ in results]


def main(mode):
    vdd = 1.2

    # search at 27 C, drift to 0 C and 70 C
    if mode == "temperature":
        code, searched = search(27, vdd)
        reference, nominal = searched[code], searched[NOMINAL_CODE]
        spans = [span for span in SPAN_CODES if span not in searched]
        points = [(f"code{code}_{temp}C", code, temp, vdd) for temp in (0, 70)]
        points += [(f"code{span}_27C_{vdd}V", span, 27, vdd) for span in spans]
        cold, hot, *extra = side_by_side(points)
        searched.update(zip(spans, extra))
        fastest, slowest = (searched[span] for span in SPAN_CODES)
        print(f"error_pct = {drift.error_pct(reference):.4f}")
        print(f"code = {code}")
        print(f"drift_pct = {drift.largest_change_pct(reference, [cold, hot]):.4f}")
        print(f"span_up_pct = {100 * (fastest / nominal - 1):.4f}")
        print(f"span_down_pct = {100 * (1 - slowest / nominal):.4f}")

    # search at the corner's temperature, drift to 1.08 V and 1.32 V
    elif mode == "supply":
        temp = float(os.environ["SIGNOFF_TEMP"])
        code, searched = search(temp, vdd)
        reference = searched[code]
        others = side_by_side([(f"code{code}_{supply}V", code, temp, supply) for supply in (1.08, 1.32)])
        print(f"code = {code}")
        print(f"drift_pct = {drift.largest_change_pct(reference, others):.4f}")
    else:
        raise MeasurementError(f"unknown mode {mode}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (MeasurementError, KeyError, OSError) as error:
        sys.stderr.write(f"trim search failed: {error}\n")
        sys.exit(1)
