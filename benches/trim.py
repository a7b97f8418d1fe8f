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

DECK = "benches/period.sp"
NOMINAL_CODE = 13
SEARCH_RUNS = 6
# ngspice runs at once, so that two benches side by side stay within the cores
WORKERS = 1
SPAN_CODES = (0, 31)
# the deck stops just past its second rising clk edge, so a run must only reach this time
EARLIEST_END = 20e-6


class Options:
    def __init__(self, file, stop, vdd):
        self.file, self.stop, self.vdd = file, stop, vdd
        self.periods = 1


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
    if codes != 1 or "$ROOT" in body:
        raise MeasurementError(f"{DECK} has no single .param code line, or an unread include")
    return body


# Looser step controls are tried first, because they take about half and three quarters of the time
# points of the decks' own settings (reltol=1e-5, trtol=1). Each stops some runs with 'timestep too
# small' when a long step runs into a latch flip, so such a run is made again with the next one, and
# last with the deck's own. The 1e15 ohm shunts give every node a DC path, the models' noise nodes
# too, without which one mismatch sample at ss_cold has no operating point.
LOOSER_STEPS = (("fast", ".option reltol=3e-5 trtol=7 rshunt=1e15"),
                ("medium", ".option trtol=7 rshunt=1e15"))
SOLVER_FAILURES = ("Timestep too small", "Transient solution failed")


def ngspice(folder, title, temp, vdd, body, cells, log_name):
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{title}\n")
        handle.write(corner_header(temp, vdd))
        handle.write(f".include {cells or os.environ['SIGNOFF_NETLIST']}\n")
        handle.write(body + "\n")
    with open(os.path.join(folder, log_name), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, log_name)) as log:
        stopped = any(failure in log.read() for failure in SOLVER_FAILURES)
    return status.returncode, stopped


def run_deck(name, title, temp, vdd, body, cells=None):
    """Writes a deck of the cells at this supply and temperature into a folder of its own and runs
    it, with each of LOOSER_STEPS in turn and with the deck's own step control when they all stop
    the solver; returns the folder and the exit status of ngspice. cells replaces signoff's netlist
    of the cells."""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    if body.count("\n.control") != 1:
        raise MeasurementError(f"the deck of {name} has no single control section")
    for label, option in LOOSER_STEPS:
        looser = body.replace("\n.control", f"\n{option}\n.control")
        status, stopped = ngspice(folder, title, temp, vdd, looser, cells, f"{label}.log")
        if not status and not stopped:
            os.replace(os.path.join(folder, f"{label}.log"), os.path.join(folder, "run.log"))
            return folder, status
    # a solver stop with the deck's own settings fails the run even when ngspice exits 0
    status, stopped = ngspice(folder, title, temp, vdd, body, cells, "run.log")
    return folder, status or int(stopped)


def frequency(name, code, temp, vdd, cells=None):
    body = bench_body(code)
    title = f"bedro trim point {name}: code {code}, {temp} C, {vdd} V"
    folder, status = run_deck(name, title, temp, vdd, body, cells)
    if status:
        raise MeasurementError(f"ngspice failed at {name}, see {folder}/run.log")
    figures = dict(osc.measure(Options(os.path.join(folder, "osc.dat"), EARLIEST_END, vdd)))
    return 1e3 * figures["freq_khz"], 1e-6 * figures["td_us"]


def search(temp, vdd, frequencies, delays, start):
    """Simulates codes from start toward the target until a code lies within half a step of it or
    the error changes sign; returns the best code. frequencies and delays hold every code simulated
    at this point and are filled in."""
    code = start
    for _ in range(SEARCH_RUNS):
        if code not in frequencies:
            frequencies[code], delays[code] = frequency(f"code{code}_{temp:g}C_{vdd}V", code, temp, vdd)
        error = drift.error_pct(frequencies[code])
        if abs(error) <= drift.half_step_pct(1 / frequencies[code], code, delays[code]):
            break
        neighbour = code + 1 if error > 0 else code - 1
        if not 0 <= neighbour <= 31:
            break
        if neighbour in frequencies and drift.error_pct(frequencies[neighbour]) * error <= 0:
            break
        code = neighbour
    else:
        raise MeasurementError(f"no code within half a step of the target in {SEARCH_RUNS} runs")
    return drift.best_code({code: drift.error_pct(value) for code, value in frequencies.items()})


def simulated(points):
    """Runs (name, code, temp, vdd) points, at most WORKERS at once; returns (frequency, delay) pairs."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda point: frequency(*point), points))


def main(mode):
    vdd = 1.2

    # codes 0, 13 and 31 at 27 C, then the search from the code that they predict
    if mode == "temperature":
        sweep = (SPAN_CODES[0], NOMINAL_CODE, SPAN_CODES[1])
        results = simulated([(f"code{code}_27C_{vdd}V", code, 27, vdd) for code in sweep])
        frequencies = {code: hertz for code, (hertz, _) in zip(sweep, results)}
        delays = {code: delay for code, (_, delay) in zip(sweep, results)}
        start = round(drift.code_for_period({code: 1 / hertz for code, hertz in frequencies.items()}))
        code = search(27, vdd, frequencies, delays, start)
        reference = frequencies[code]

        cold, hot = (hertz for hertz, _ in simulated([(f"code{code}_{temp}C", code, temp, vdd) for temp in (0, 70)]))
        fastest, slowest = (frequencies[span] for span in SPAN_CODES)
        nominal = frequencies[NOMINAL_CODE]
        print(f"error_pct = {drift.error_pct(reference):.4f}")
        print(f"code = {code}")
        print(f"drift_pct = {drift.largest_change_pct(reference, [cold, hot]):.4f}")
        print(f"span_up_pct = {100 * (fastest / nominal - 1):.4f}")
        print(f"span_down_pct = {100 * (1 - slowest / nominal):.4f}")
        print(f"runs = {len(frequencies) + 2}")

    # the code predicted from code 13 at the corner's temperature, then 1.08 V and 1.32 V
    elif mode == "supply":
        temp = float(os.environ["SIGNOFF_TEMP"])
        hertz, delay = frequency(f"code{NOMINAL_CODE}_{temp:g}C_{vdd}V", NOMINAL_CODE, temp, vdd)
        frequencies, delays = {NOMINAL_CODE: hertz}, {NOMINAL_CODE: delay}
        start = drift.predicted_code(1 / hertz, NOMINAL_CODE, delay)
        code = search(temp, vdd, frequencies, delays, start)
        reference = frequencies[code]
        others = [hertz for hertz, _ in simulated([(f"code{code}_{supply}V", code, temp, supply) for supply in (1.08, 1.32)])]
        print(f"code = {code}")
        print(f"drift_pct = {drift.largest_change_pct(reference, others):.4f}")
        print(f"runs = {len(frequencies) + 2}")
    else:
        raise MeasurementError(f"unknown mode {mode}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (MeasurementError, KeyError, OSError) as error:
        sys.stderr.write(f"trim search failed: {error}\n")
        sys.exit(1)
