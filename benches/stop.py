#!/usr/bin/env python3
"""en dropped within 2 ns of a rising edge of q with ready high: the shortest clk high pulse that
follows, as a share of its q high phase."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from meas import clock, pulses  # noqa: E402
from meas.waveform import MeasurementError, read  # noqa: E402
from trim import project_text, run_deck  # noqa: E402

DECK = "benches/oscillator.sp"
# -0.2 ns lies inside the window in which the gate latch, when it took en directly, cut clk short
OFFSETS_NS = (-2.0, -0.2, 2.0)
BISECTIONS = 7
EDGE = 1e-9
# long enough for the first whole q high phase from the steady start at every corner
REFERENCE_STOP = 55e-6
# q edge of a dropping run taken as the reference edge when within this of it
SAME_EDGE = 5e-9
COLUMNS = ["clk", "en", "q", "run", "ready"]
WORKERS = 1


def deck_body(fall, stop, record_from):
    """The oscillator deck from its steady start, with the fixture's en falling through 1 kohm in 1 ns,
    centred on fall."""
    text = project_text(DECK).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    if text.count("\n.save") != 1:
        raise MeasurementError(f"{DECK} has no single .save line")
    setup = text.split("\n.save")[0]

    if "$ROOT" in setup:
        raise MeasurementError(f"{DECK} has an unread include")
    return "\n".join([
        f".param code=13 enabled=1 locked=0 vstart={{vdd}} tramp=1n endrop={fall - EDGE / 2:.6e} enedge={EDGE:.6e}",
        setup,
        ".save v(clk) v(en) v(xdut.qclk) v(xdut.run) v(ready)",
        f".tran 100n {stop:.6e} {record_from:.6e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let clk = v(clk)",
        "let en = v(en)",
        "let q = v(xdut.qclk)",
        "let run = v(xdut.run)",
        "let ready = v(ready)",
        "wrdata stop.dat clk en q run ready",
        ".endc",
    ])


def simulate(name, fall, stop, record_from):
    temp, vdd = os.environ["SIGNOFF_TEMP"], os.environ["SIGNOFF_VDD"]
    title = f"bedro stop {name}: en falling at {1e6 * fall:.6f} us, {temp} C, {vdd} V"
    folder, status = run_deck(name, title, temp, vdd, deck_body(fall, stop, record_from))
    if status:
        raise MeasurementError(f"ngspice failed at {name}, see {folder}/run.log")
    return read(os.path.join(folder, "stop.dat"), COLUMNS, stop)


def reference(vdd):
    """The first rising edge of q with en held high, and the low and high phases of q around it."""
    time, wave = simulate("reference", 2 * REFERENCE_STOP, REFERENCE_STOP, 0.0)
    rising, falling = clock.edges(time, wave["q"], vdd)
    if not rising or len(falling) < 2 or falling[0] > rising[0]:
        raise MeasurementError(f"no whole q low and high phase within {REFERENCE_STOP:.3g} s")
    edge, low, high = rising[0], rising[0] - falling[0], falling[1] - rising[0]
    if min(value for moment, value in zip(time, wave["ready"]) if moment <= edge) < (1 - pulses.DETECT) * vdd:
        raise MeasurementError("ready is not high up to the rising edge of q")
    return edge, low, high


class Point:
    def __init__(self, offset, edge, low, high, vdd):
        self.offset = offset
        name = f"offset{1e9 * offset:+.4f}ns"
        # the stop waits for two falling edges of q, so record a little beyond the second
        stop = edge + 2 * high + 1.1 * low
        time, wave = simulate(name, edge + offset, stop, edge - low / 2)
        pulses.stopped(time, wave["run"], vdd)
        found = pulses.shares(time, wave["clk"], wave["q"], vdd, high)
        self.shortest = pulses.shortest(found)
        at_edge = [share for start, share, _ in found if abs(start - edge) < SAME_EDGE]
        self.at_edge = at_edge[0] if at_edge else 0.0
        self.peak = max((peak for start, _, peak in found if abs(start - edge) < SAME_EDGE), default=0.0)
        en_falls = clock.edges(time, wave["en"], vdd)[1]
        q_rises = [rise for rise in clock.edges(time, wave["q"], vdd)[0] if abs(rise - edge) < SAME_EDGE]
        self.measured = en_falls[0] - q_rises[0] if en_falls and q_rises else None

    @property
    def whole(self):
        return self.at_edge >= 0.5


def sweep(edge, low, high, vdd):
    """Every offset, then a bisection between the two neighbours whose pulse at the edge differs."""
    def measure(offset):
        return Point(offset, edge, low, high, vdd)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        points = list(pool.map(measure, [1e-9 * offset for offset in OFFSETS_NS]))

    pairs = [(early, late) for early, late in zip(points, points[1:]) if early.whole != late.whole]
    if pairs:
        early, late = pairs[0]
        for _ in range(BISECTIONS):
            middle = measure((early.offset + late.offset) / 2)
            points.append(middle)
            if middle.whole == early.whole:
                early = middle
            else:
                late = middle
    return sorted(points, key=lambda point: point.offset)


def write_table(points, path):
    with open(path, "w") as handle:
        handle.write("offset_ns,en_after_q_ns,edge_share,edge_peak_v,shortest_share\n")
        for point in points:
            measured = "" if point.measured is None else f"{1e9 * point.measured:.4f}"
            handle.write(f"{1e9 * point.offset:.4f},{measured},{point.at_edge:.6g},{point.peak:.4f},"
                         f"{point.shortest:.6g}\n")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    edge, low, high = reference(vdd)
    points = sweep(edge, low, high, vdd)
    write_table(points, os.path.join(os.environ["SIGNOFF_DIR"], "stop.csv"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"pulse_share = {min(point.shortest for point in points):.6g}")
    print(f"runs = {len(points) + 1}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        sys.stderr.write(f"stop bench failed: {error}\n")
        sys.exit(1)
