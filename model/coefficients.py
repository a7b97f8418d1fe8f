#!/usr/bin/env python3
"""Model coefficients from block simulations on the model's supply and temperature grid, then the
model against the transistors.

Runs as the command of the model bench, once for each corner, in $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())

from benches.trim import frequency, run_deck  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (0.0, 27.0, 70.0)
CODES = range(32)
BITS = 5
NOMINAL_CODE = 13
NOMINAL_SUPPLY = 1.2
CHECKED_CODES = (0, 13, 31)
CHECKED_TEMPERATURES = (0.0, 70.0)
# one ngspice run at a time, so that benches side by side stay within the cores
WORKERS = 1

# Every code after 0 adds exactly one trim bit to those of the codes before it, so the ramps give
# each bit's step once, and codes 0, 13 and 31 are exact.
RAMP_CODES = (0, 2, 4, 8, 13, 31)

# c2 starts at half of the 0.3 V threshold, which saves half of its first ramp. Comparator b has
# settled long before the crossing.
HALF_THRESHOLD = 0.15
RAMP_LIMIT = 200e-6
REFERENCE_LIMIT = 400e-6

# core leaves as in spice/bedro.spice, ithr and ichg through ammeters
LEAVES = """
xbias vdd 0 run vbp vbn bias_ok ibias1 ibias2 bedro_bias
xmirror vdd 0 vbp copy charge ibias1 ibias2 bedro_mirror
xtiming vdd 0 ichg vth vc1 vc2 q qn rstb trim0 trim1 trim2 trim3 trim4 bedro_timing
xcmpa vdd 0 vc1 vth ibias1 r bedro_comparator
xcmpb vdd 0 vc2 vth ibias2 s bedro_comparator
xlatch vdd 0 r s run bias_ok q qn rstb qclk rst_n bedro_latch
vthreshold copy vth 0
vcharge charge ichg 0
"""

WIRE_FILE = "spice/bedro_wires.spice"

RAMP_FIGURES = ("ithr", "vth_static", "ichg_mean", "duration", "delay_set", "delay_reset")

OPTIONS = ".option klu method=gear reltol=1e-5 trtol=1 abstol=1e-13 vntol=1e-7 chgtol=3e-15"


def supply():
    return ["vsupply supply 0 {vdd}", "rsupply supply vdd 1", "cdecoupling vdd 0 10p"]


def wires():
    """The top level's wire estimates on the nets that the core decks have; clk and ready are not
    among them, since these decks leave out the start-up logic."""
    with open(WIRE_FILE) as handle:
        lines = [line.split() for line in handle if re.match(r"c\w+ \w+ vss ", line)]
    nets = set(" ".join(LEAVES.split()).split())
    estimates = [f"{name} {net} 0 {value}" for name, net, _, value in lines if net in nets]
    if len(estimates) < 10:
        raise MeasurementError(f"{WIRE_FILE} gives too few wire estimates")
    return estimates


def trim(code):
    lines = []
    for bit in range(BITS):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"vtrim{bit} trimsrc{bit} 0 {level}", f"rtrim{bit} trimsrc{bit} trim{bit} 1k"]
    return lines


def control(stop, measures, figures):
    lines = [".control", "set num_threads=1", stop, "run"] + measures
    lines += [f'echo "{name} = $&{name}"' for name in figures]
    return lines + [".endc"]


def ramp(code, vdd):
    """The core from a half-charged c2: comparator b sets the latch, c1 ramps from the swap to vth,
    and comparator a resets the latch. ithr and vth are static at time zero, ichg is the mean current
    of the c1 ramp."""
    half = vdd / 2
    # A measure named after a node hides that node from the measures after it.
    measures = [
        "meas tran cross_b when v(vc2)=v(vth) rise=1",
        f"meas tran set when v(q)={half} rise=1",
        "meas tran cross when v(vc1)=v(vth) rise=1",
        f"meas tran reset when v(q)={half} fall=1",
        "meas tran ithr find i(vthreshold) at=0",
        "meas tran vth_static find v(vth) at=0",
        "meas tran ichg_mean avg i(vcharge) from=set to=cross",
        "let duration = cross - set",
        "let delay_set = set - cross_b",
        "let delay_reset = reset - cross",
    ]
    # Stop once q falls with c1 still charged, which only the reset of comparator a leaves. ngspice
    # logs the stop as 'Too many iterations without convergence'; the data up to it are complete.
    stop = f"stop when v(q) < {half} when v(vc1) > {HALF_THRESHOLD}"
    return supply() + ["rrun vdd run 1k"] + trim(code) + LEAVES.strip().split("\n") + wires() + [
        OPTIONS,
        f".ic v(xlatch.latch_q)=0 v(xlatch.latch_qb)={{vdd}} v(vc2)={HALF_THRESHOLD}",
        ".save v(q) v(vc1) v(vc2) v(vth) i(vthreshold) i(vcharge)",
        f".tran 20n {RAMP_LIMIT} 0 100n",
    ] + control(stop, measures, RAMP_FIGURES)


def reference(vdd):
    """run rises at 2 us with the supply settled; bias_ok rises at half the supply."""
    half = vdd / 2
    enable = ["vrun run_source 0 pwl(0 0 2u 0 2.01u {vdd})", "rrun run_source run 1k"]
    measures = [f"meas tran rise when v(bias_ok)={half} rise=1", "let bias_start = rise - 2u"]
    return supply() + enable + trim(NOMINAL_CODE) + LEAVES.strip().split("\n") + wires() + [
        OPTIONS,
        ".save v(bias_ok)",
        f".tran 100n {REFERENCE_LIMIT}",
    ] + control(f"stop when v(bias_ok) > {half}", measures, ("bias_start",))


def simulate(name, temp, vdd, lines, expected):
    """Writes and runs one deck; returns the figures that it echoes as name = number."""
    folder, status = run_deck(name, f"bedro model coefficient run {name}: {temp} C, {vdd} V", temp, vdd,
                              "\n".join(lines) + "\n.end")
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    missing = [key for key in expected if key not in figures]
    if status or re.search(r"(?mi)^error", text) or missing:
        raise MeasurementError(f"ngspice failed at {name}, see {folder}/run.log")
    try:
        return {key: float(figures[key]) for key in expected}
    except ValueError:
        raise MeasurementError(f"a figure of {name} is not a number, see {folder}/run.log")


def ramp_run(code, vdd, temp):
    name = f"ramp_code{code}_{vdd}V_{temp:g}C"
    figures = simulate(name, temp, vdd, ramp(code, vdd), RAMP_FIGURES)
    if not all(figures[key] > 0 for key in figures):
        raise MeasurementError(f"{name} gives {figures}, not every figure positive")
    figures["delay"] = (figures["delay_set"] + figures["delay_reset"]) / 2
    return figures


def fit_r2(temps, values):
    """R2(T) = R2(27) (1 + a (T - 27) + b (T - 27)^2) through three temperatures."""
    (t0, t1, t2), (r0, r1, r2) = [t - 27.0 for t in temps], values
    if t1 != 0:
        raise MeasurementError("the middle temperature of the grid is not 27 C")
    a_num = (r2 - r1) / t2 - (r0 - r1) / t0
    b = a_num / (t2 - t0) / r1
    a = ((r2 - r1) / t2 / r1) - b * t2
    return r1, a, b


def r2_at(r2, temp):
    return r2[0] * (1 + r2[1] * (temp - 27.0) + r2[2] * (temp - 27.0) ** 2)


def bit_steps(capacitance):
    """Capacitance that each trim bit adds, from the ramp codes in their order."""
    steps = {}
    for code in RAMP_CODES[1:]:
        bits = [bit for bit in range(BITS) if code >> bit & 1]
        new = [bit for bit in bits if bit not in steps]
        if len(new) != 1:
            raise MeasurementError(f"ramp code {code} does not add exactly one trim bit")
        steps[new[0]] = capacitance[code] - capacitance[0] - sum(steps[bit] for bit in bits if bit in steps)
    return steps


def quadratic(points, x):
    """Lagrange quadratic through three (x, y) points."""
    (x0, y0), (x1, y1), (x2, y2) = points
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


GRID_QUANTITIES = ("COPY_RATIO", "THRESHOLD_CURRENT", "DELAY_NOMINAL", "CAPACITANCE_NOMINAL")


def grid_text(values):
    lines = []
    for index, quantity in enumerate(GRID_QUANTITIES):
        for s in range(3):
            for k in range(3):
                lines.append(f"            {9 * index + 3 * s + k}: grid = {values[quantity][s][k]:.9e};")
    return "\n".join(lines)


def coefficients_text(corner, r2, capacitance, delays, grid, bias_start, vdd, temp):
    def table(name, values):
        return "\n".join(f"            {code}: {name} = {value:.9e};" for code, value in enumerate(values))

    indices = ", ".join(f"{name} = {index}" for index, name in enumerate(GRID_QUANTITIES))
    return f"""// generated by model/coefficients.py from block simulations at corner {corner}; do not edit

localparam real VDD_CORNER = {vdd};
localparam real T_CORNER = {temp};
localparam real R2_ROOM = {r2[0]:.9e};
localparam real R2_TC1 = {r2[1]:.9e};
localparam real R2_TC2 = {r2[2]:.9e};
localparam real BIAS_START = {bias_start:.9e};
localparam integer {indices};

// effective ramp capacitance of each code at the corner
function automatic real capacitance(input integer code);
    case (code)
{table("capacitance", capacitance)}
        default: capacitance = 0.0;
    endcase
endfunction

// comparator and latch delay of each code at the corner, set and reset averaged
function automatic real delay(input integer code);
    case (code)
{table("delay", delays)}
        default: delay = 0.0;
    endcase
endfunction

// ithr/ichg, ithr, the nominal code's delay and its effective ramp capacitance
// at 1.08, 1.2, 1.32 V by 0, 27, 70 C
function automatic real grid(input integer quantity, input integer s, input integer k);
    case (9 * quantity + 3 * s + k)
{grid_text(grid)}
        default: grid = 0.0;
    endcase
endfunction
"""


def model_frequency(folder, code, vdd, temp):
    """Runs the model in Icarus at one point; returns frequency and duty cycle."""
    binary = os.path.join(folder, "measure")
    result = subprocess.run(["vvp", "-n", binary, f"+code={code}", f"+vdd={vdd}", f"+temp={temp}"],
                            capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    if result.returncode or "frequency" not in figures:
        raise MeasurementError(f"the model run failed at code {code}: {result.stdout}{result.stderr}")
    return float(figures["frequency"]), float(figures["duty"])


def compile_model(folder):
    command = ["iverilog", "-g2012", "-o", os.path.join(folder, "measure"), "-I", folder,
               "model/measure_tb.sv", "model/bedro.sv", "logic/bedro_ready.sv"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise MeasurementError(f"iverilog failed: {result.stdout}{result.stderr}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if vdd not in SUPPLIES or temp not in TEMPERATURES:
        raise MeasurementError(f"the corner's {vdd} V, {temp} C is not a point of the model's grid")

    points = [(s, k) for s in range(3) for k in range(3)]
    corner_point = (SUPPLIES.index(vdd), TEMPERATURES.index(temp))
    checked = [(code, vdd, temp) for code in CHECKED_CODES]
    checked += [(NOMINAL_CODE, NOMINAL_SUPPLY, t) for t in CHECKED_TEMPERATURES
                if (NOMINAL_CODE, NOMINAL_SUPPLY, t) not in checked]

    # transistor runs first, as they are the longest
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        transistors = {(code, supply, t): pool.submit(frequency, f"transistors_code{code}_{supply}V_{t:g}C",
                                                      code, t, supply) for code, supply, t in checked}
        grid_runs = {point: pool.submit(ramp_run, NOMINAL_CODE, SUPPLIES[point[0]], TEMPERATURES[point[1]])
                     for point in points}
        code_runs = {code: pool.submit(ramp_run, code, vdd, temp)
                     for code in RAMP_CODES if code != NOMINAL_CODE}
        start = pool.submit(simulate, "reference", temp, vdd, reference(vdd), ("bias_start",))
        nominal = {point: run.result() for point, run in grid_runs.items()}
        ramps = {code: run.result() for code, run in code_runs.items()}
        ramps[NOMINAL_CODE] = nominal[corner_point]
        bias_start = start.result()["bias_start"]
        measured = {point: run.result()[0] for point, run in transistors.items()}

    # R2 from the static vth and ithr at 1.2 V, and each point's threshold from it
    middle = SUPPLIES.index(NOMINAL_SUPPLY)
    r2 = fit_r2(TEMPERATURES, [nominal[(middle, k)]["vth_static"] / nominal[(middle, k)]["ithr"]
                               for k in range(3)])
    threshold = {(s, k): r2_at(r2, TEMPERATURES[k]) * nominal[(s, k)]["ithr"] for s, k in points}

    # The effective capacitance brings the ramp time back with the static threshold and the mean ichg,
    # so it holds the rise of vth that comparator a's input pair couples in, the charge given at the
    # swap and the leakage of the off switches. Each of these moves with supply and temperature, so
    # the nominal code's capacitance is kept on the grid too.
    effective = {(s, k): nominal[(s, k)]["ichg_mean"] * nominal[(s, k)]["duration"] / threshold[(s, k)]
                 for s, k in points}
    scale = nominal[corner_point]["ichg_mean"] / threshold[corner_point]
    measured_capacitance = {code: scale * ramps[code]["duration"] for code in RAMP_CODES}
    steps = bit_steps(measured_capacitance)
    capacitance = [measured_capacitance[0] + sum(steps[bit] for bit in range(BITS) if code >> bit & 1)
                   for code in CODES]

    # delay against capacitance through codes 0, 13 and 31
    through = [(capacitance[code], ramps[code]["delay"]) for code in CHECKED_CODES]
    delays = [quadratic(through, value) for value in capacitance]

    def on_grid(value):
        return [[value((s, k)) for k in range(3)] for s in range(3)]

    grid = {
        "COPY_RATIO": on_grid(lambda point: nominal[point]["ithr"] / nominal[point]["ichg_mean"]),
        "THRESHOLD_CURRENT": on_grid(lambda point: nominal[point]["ithr"]),
        "DELAY_NOMINAL": on_grid(lambda point: nominal[point]["delay"]),
        "CAPACITANCE_NOMINAL": on_grid(lambda point: effective[point]),
    }
    with open(os.path.join(folder, "bedro_coefficients.svh"), "w") as handle:
        handle.write(coefficients_text(corner, r2, capacitance, delays, grid, bias_start, vdd, temp))

    compile_model(folder)
    errors = []
    for code, supply, t in checked:
        model, _ = model_frequency(folder, code, supply, t)
        circuit = measured[(code, supply, t)]
        errors.append(100 * (model - circuit) / circuit)
        print(f"code {code}, {supply} V, {t:g} C: model {model:.2f} Hz, transistors {circuit:.2f} Hz, "
              f"{errors[-1]:+.3f} %")
    print(f"error_pct = {max(errors, key=abs):.4f}")
    print(f"td_us = {1e6 * nominal[corner_point]['delay']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        sys.stderr.write(f"model coefficients failed: {error}\n")
        sys.exit(1)
