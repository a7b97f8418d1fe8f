"""Time of the first valid clock edge and of the rise of ready after the supply ramp starts at time zero.

A valid edge is a rising edge after which every period of the run lies within 1 % of the settled
period, the mean of the last four. ready must rise once and stay high to the end of the run.
"""

import sys

from . import clock, cli
from .waveform import MeasurementError, read

SETTLED_PERIODS = 4
PERIODS_AFTER = 8
TOLERANCE = 0.01


def first_valid_edge(time, rising):
    spans = clock.running(time, rising, SETTLED_PERIODS)
    settled = sum(spans[-SETTLED_PERIODS:]) / SETTLED_PERIODS
    first = len(spans)
    while first > 0 and abs(spans[first - 1] - settled) <= TOLERANCE * settled:
        first -= 1
    if len(spans) - first < PERIODS_AFTER:
        raise MeasurementError(f"only {len(spans) - first} settled periods after the first valid edge, "
                               f"{PERIODS_AFTER} needed")
    return rising[first]


def ready_rise(time, ready, vdd):
    rising, falling = clock.edges(time, ready, vdd)
    if not rising:
        raise MeasurementError("ready never rises")
    if falling and falling[-1] > rising[0]:
        raise MeasurementError(f"ready falls again at {falling[-1]:.6g} s after rising at {rising[0]:.6g} s")
    return rising[0]


def measure(options):
    time, wave = read(options.file, ["clk", "ready"], options.stop)
    rising, _ = clock.edges(time, wave["clk"], options.vdd)
    return [("first_edge_us", 1e6 * first_valid_edge(time, rising)),
            ("ready_us", 1e6 * ready_rise(time, wave["ready"], options.vdd))]


if __name__ == "__main__":
    sys.exit(cli.run(measure, cli.parser(__doc__)))
