#!/usr/bin/env python3
"""Model coefficients from block simulations at the corner, then the model against the transistors.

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
CHECKED_CODES = (0, 13, 31)
NOMINAL_CODE = 13
WORKERS = 4
FIRST_SWAP = 14e-6
TYPICAL_DELAY = 1.2e-6

FRONT = """
* supply, enable and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecoupling vdd 0 10p
renable vdd en 1k
xbias vdd 0 en vbp vbn bias_ok ibias1 ibias2 bedro_bias
xmirror vdd 0 vbp vbn vth charge ibias1 ibias2 bedro_mirror
cwvbp vbp 0 10f
cwvbn vbn 0 10f
cwvth vth 0 10f
cwbias_ok bias_ok 0 10f
"""

# the comparators load the threshold and ramp nodes as in the top level
COMPARATORS = """
xcmpa vdd 0 vc1 vth ibias1 r bedro_comparator
xcmpb vdd 0 vc2 vth ibias2 s bedro_comparator
cwibias1 ibias1 0 10f
cwibias2 ibias2 0 10f
cwvc1 vc1 0 10f
cwvc2 vc2 0 10f
cwr r 0 10f
cws s 0 10f
"""

OPTIONS = ".option method=gear reltol=1e-5 trtol=1 abstol=1e-13 vntol=1e-7\n"


def trim_sources(code):
    lines = []
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vtrim{bit} trimsrc{bit} 0 {level}\nrtrim{bit} trimsrc{bit} trim{bit} 1k")
    return "\n".join(lines) + "\n"


def operating_point(hold):
    """Copies and threshold: ithr into R2, ichg held at the voltage of its node during a ramp."""
    front = FRONT.replace("xmirror vdd 0 vbp vbn vth", "xmirror vdd 0 vbp vbn vth_copy")
    return front + COMPARATORS + f"""
* ramps cleared, switches in the run state with c1 charging
xtiming vdd 0 0 vth 0 0 vdd 0 0 0 0 0 0 0 bedro_timing
vvc1 vc1 0 0
vvc2 vc2 0 0
vammeter charge charge_hold 0
vhold charge_hold 0 {hold}
vthreshold_current vth_copy vth 0
.control
set num_threads=1
op
let ithr = i(vthreshold_current)
let ichg = i(vammeter)
let vth = v(vth)
echo "ithr = $&ithr"
echo "ichg = $&ichg"
echo "vth = $&vth"
.endc
"""


def ramp(code, swap, vdd):
    """c2 charges from reset release at 1 us until the switches swap at 1 us + swap, then c1 ramps
    to vth. Starting from a charged c2 keeps the charge that the ichg node gives to c1 at the swap,
    0.5 % of the ramp at ff_hot."""
    release, edge = 1e-6, 10e-9
    flip = release + swap
    stop = flip + 1.5 * swap + 5e-6
    return FRONT + COMPARATORS + trim_sources(code) + f"""
xtiming vdd 0 charge_timing vth vc1 vc2 q qn rstb trim0 trim1 trim2 trim3 trim4 bedro_timing
vammeter charge charge_timing 0
cwcharge charge_timing 0 10f
vrstb rstb 0 pwl(0 {{vdd}} {release} {{vdd}} {release + edge} 0)
vq q 0 pwl(0 0 {flip} 0 {flip + edge} {{vdd}})
vqn qn 0 pwl(0 {{vdd}} {flip} {{vdd}} {flip + edge} 0)
{OPTIONS}.tran 20n {stop} 0 100n
.control
set num_threads=1
run
meas tran start when v(qn)={vdd / 2} fall=1
meas tran cross when v(vc1)=v(vth) rise=1
meas tran node avg v(charge_timing) from=$&start to=$&cross
let duration = cross - start
echo "duration = $&duration"
echo "node = $&node"
.endc
"""


def delay(slope, threshold, vdd):
    """Comparator b sets the latch on a c2 ramp, then comparator a resets it on a c1 ramp, each at
    the slope of the code, through 1 kohm as from the switch. A ramp starts 0.1 V below vth after
    2 us held there, because the comparator tracks the slow ramp below that."""
    below, lead, hold = 0.1, 2e-6, 2e-6
    start = threshold - below
    start_b = 1e-6
    drop = start_b + below / slope + lead
    start_a = drop + hold
    stop = start_a + below / slope + lead
    return FRONT + COMPARATORS + f"""
xlatch vdd 0 r s en bias_ok q qn rstb qclk rst_n bedro_latch
xtiming vdd 0 0 vth 0 0 q qn rstb 0 0 0 0 0 bedro_timing
cwq q 0 10f
cwqn qn 0 10f
cwrstb rstb 0 10f
cwqclk qclk 0 10f
cwrst_n rst_n 0 10f
vrampb rampb 0 pwl(0 {start} {start_b} {start} {drop} {start + slope * (drop - start_b)} {drop + 0.1e-6} 0)
rrampb rampb vc2 1k
vrampa rampa 0 pwl(0 0 {drop} 0 {drop + 0.1e-6} {start} {start_a} {start} {stop} {start + slope * (stop - start_a)})
rrampa rampa vc1 1k
vammeter charge 0 0
.ic v(xlatch.latch_q)=0 v(xlatch.latch_qb)={{vdd}}
{OPTIONS}.tran 10n {stop} 0 50n
.control
set num_threads=1
run
meas tran cross_b when v(vc2)=v(vth) rise=1
meas tran set when v(q)={vdd / 2} rise=1
meas tran cross_a when v(vc1)=v(vth) rise=1 from={start_a}
meas tran reset when v(q)={vdd / 2} fall=1 from={start_a}
let delay_set = set - cross_b
let delay_reset = reset - cross_a
echo "delay_set = $&delay_set"
echo "delay_reset = $&delay_reset"
.endc
"""


def reference(vdd):
    """en rises at 2 us with the supply settled; bias_ok rising at half the supply."""
    enable = "venable enable_source 0 pwl(0 0 2u 0 2.01u {vdd})\nrenable enable_source en 1k"
    return FRONT.replace("renable vdd en 1k", enable) + f"""
xtiming vdd 0 0 vth 0 0 0 {{vdd}} {{vdd}} 0 0 0 0 0 bedro_timing
vammeter charge 0 0
xcmpa vdd 0 0 vth ibias1 r bedro_comparator
xcmpb vdd 0 0 vth ibias2 s bedro_comparator
{OPTIONS}.tran 100n 400u
.control
set num_threads=1
run
meas tran rise when v(bias_ok)={vdd / 2} rise=1
let start = rise - 2u
echo "bias_start = $&start"
.endc
"""


def simulate(name, temp, vdd, body, expected):
    """Writes and runs one deck; returns the figures that it echoes as name = number."""
    folder, status = run_deck(name, f"bedro model coefficient run {name}: {temp} C, {vdd} V", temp, vdd,
                              body + "\n.end")
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    figures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    missing = [key for key in expected if key not in figures]
    if status or re.search(r"(?mi)^error", text) or missing:
        raise MeasurementError(f"ngspice failed at {name}, see {folder}/run.log")
    return figures


def point_name(vdd, temp):
    return f"{vdd}V_{temp:g}C"


def grid_text(values):
    lines = []
    for index, quantity in enumerate(("COPY_RATIO", "THRESHOLD_CURRENT", "DELAY_NOMINAL")):
        for s in range(3):
            for k in range(3):
                lines.append(f"            {9 * index + 3 * s + k}: grid = {values[quantity][s][k]:.9e};")
    return "\n".join(lines)


def coefficients_text(corner, r2, capacitance, delays, grid, bias_start, vdd, temp):
    table = lambda values: "\n".join(f"            {code}: {{name}} = {value:.9e};" for code, value in enumerate(values))
    return f"""// generated by model/coefficients.py from block simulations at corner {corner}; do not edit

localparam real VDD_CORNER = {vdd};
localparam real T_CORNER = {temp};
localparam real R2_ROOM = {r2[0]:.9e};
localparam real R2_TC1 = {r2[1]:.9e};
localparam real R2_TC2 = {r2[2]:.9e};
localparam real BIAS_START = {bias_start:.9e};
localparam integer COPY_RATIO = 0, THRESHOLD_CURRENT = 1, DELAY_NOMINAL = 2;

// effective ramp capacitance of each code
function automatic real capacitance(input integer code);
    case (code)
{table(capacitance).format(name="capacitance")}
        default: capacitance = 0.0;
    endcase
endfunction

// comparator and latch delay of each code at the corner, set and reset averaged
function automatic real delay(input integer code);
    case (code)
{table(delays).format(name="delay")}
        default: delay = 0.0;
    endcase
endfunction

// ithr/ichg, ithr and the nominal code's delay at 1.08, 1.2, 1.32 V by 0, 27, 70 C
function automatic real grid(input integer quantity, input integer s, input integer k);
    case (9 * quantity + 3 * s + k)
{grid_text(grid)}
        default: grid = 0.0;
    endcase
endfunction
"""


def fit_r2(temps, values):
    """R2(T) = R2(27) (1 + a (T - 27) + b (T - 27)^2) through three temperatures."""
    (t0, t1, t2), (r0, r1, r2) = [t - 27.0 for t in temps], values
    if t1 != 0:
        raise MeasurementError("the middle temperature of the grid is not 27 C")
    a_num = (r2 - r1) / t2 - (r0 - r1) / t0
    b = a_num / (t2 - t0) / r1
    a = ((r2 - r1) / t2 / r1) - b * t2
    return r1, a, b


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
    at = lambda point: (TEMPERATURES[point[1]], SUPPLIES[point[0]])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        transistors = {code: pool.submit(frequency, f"transistors_code{code}", code, temp, vdd)
                       for code in CHECKED_CODES}

        # ramp of every code, each swapped in from a c2 charged to about vth
        first = simulate("ramp_first", temp, vdd, ramp(NOMINAL_CODE, FIRST_SWAP, vdd), ("duration", "node"))
        swaps = {code: first["duration"] * (1 + 0.02 * code) / (1 + 0.02 * NOMINAL_CODE) + TYPICAL_DELAY
                 for code in CODES}
        ramps = dict(zip(CODES, pool.map(
            lambda code: simulate(f"ramp_code{code}", temp, vdd, ramp(code, swaps[code], vdd),
                                  ("duration", "node")), CODES)))
        hold = ramps[NOMINAL_CODE]["node"]

        # copies and threshold on the grid, ichg held at its node's mean voltage during the ramp
        operating = dict(zip(points, pool.map(
            lambda point: simulate(f"op_{point_name(SUPPLIES[point[0]], TEMPERATURES[point[1]])}",
                                   *at(point), operating_point(hold), ("ithr", "ichg", "vth")), points)))

        # The effective capacitance brings the ramp time back with the static vth and ichg of the
        # operating point, so it also holds the rise of vth that comparator a's input pair couples in
        # during the ramp (about 1 % at tt) and the charge given at the swap.
        static = operating[corner_point]
        capacitance = [static["ichg"] * ramps[code]["duration"] / static["vth"] for code in CODES]

        # delays of every code at the corner, and of the nominal code on the grid
        def delay_run(run):
            name, point, code = run
            figures = operating[point]
            slope = figures["ichg"] / capacitance[code]
            return simulate(name, *at(point), delay(slope, figures["vth"], SUPPLIES[point[0]]),
                            ("delay_set", "delay_reset"))

        runs = [(f"delay_code{code}", corner_point, code) for code in CODES]
        runs += [(f"delay_{point_name(*reversed(at(point)))}", point, NOMINAL_CODE)
                 for point in points if point != corner_point]
        start = pool.submit(simulate, "reference", temp, vdd, reference(vdd), ("bias_start",))
        results = list(pool.map(delay_run, runs))
        delays = {(run[1], run[2]): (figures["delay_set"] + figures["delay_reset"]) / 2
                  for run, figures in zip(runs, results)}
        bias_start = start.result()["bias_start"]
        measured = {code: transistors[code].result() for code in CHECKED_CODES}

    r2 = fit_r2(TEMPERATURES, [operating[(1, k)]["vth"] / operating[(1, k)]["ithr"] for k in range(3)])
    grid = {
        "COPY_RATIO": [[operating[(s, k)]["ithr"] / operating[(s, k)]["ichg"] for k in range(3)] for s in range(3)],
        "THRESHOLD_CURRENT": [[operating[(s, k)]["ithr"] for k in range(3)] for s in range(3)],
        "DELAY_NOMINAL": [[delays[((s, k), NOMINAL_CODE)] for k in range(3)] for s in range(3)],
    }
    with open(os.path.join(folder, "bedro_coefficients.svh"), "w") as handle:
        handle.write(coefficients_text(corner, r2, capacitance, [delays[(corner_point, code)] for code in CODES],
                                       grid, bias_start, vdd, temp))

    compile_model(folder)
    errors = []
    for code in CHECKED_CODES:
        model, _ = model_frequency(folder, code, vdd, temp)
        circuit, _ = measured[code]
        errors.append(100 * (model - circuit) / circuit)
        print(f"code {code}: model {model:.2f} Hz, transistors {circuit:.2f} Hz")
    print(f"error_pct = {max(errors, key=abs):.4f}")
    print(f"td_us = {1e6 * delays[(corner_point, NOMINAL_CODE)]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        sys.stderr.write(f"model coefficients failed: {error}\n")
        sys.exit(1)
