"""Time of the first valid clock edge after the supply ramp starts at time zero.

A valid edge is a rising edge after which every period of the run lies within 1 % of the settled
period, the mean of the last four.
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


def measure(options):
    time, wave = read(options.file, ["clk"], options.stop)
    rising, _ = clock.edges(time, wave["clk"], options.vdd)
    return [("first_edge_us", 1e6 * first_valid_edge(time, rising))]


if __name__ == "__main__":
    sys.exit(cli.run(measure, cli.parser(__doc__)))
