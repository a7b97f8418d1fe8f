"""Average supply current over the last whole clock periods of a run: two between rising edges, or
one between the last two falling edges."""

import sys

from . import clock, cli
from .osc import one_period
from .waveform import MeasurementError, average, read

PERIODS = 2


def measure(options):
    time, wave = read(options.file, ["clk", "idd"], options.stop)
    rising, falling = clock.edges(time, wave["clk"], options.vdd)
    if getattr(options, "periods", PERIODS) == 1:
        if one_period(time, rising, falling) is None:
            raise MeasurementError("no whole period between two falling edges of clk")
        start, stop = falling[-2], falling[-1]
    else:
        clock.running(time, rising, PERIODS)
        start, stop = rising[-PERIODS - 1], rising[-1]
    current = average(time, wave["idd"], start, stop)
    if current <= 0:
        raise MeasurementError(f"supply current {current:.3g} A is not positive, check the sign of idd")
    return [("idd_ua", 1e6 * current)]


def parser():
    arguments = cli.parser(__doc__)
    arguments.add_argument("--periods", type=int, default=PERIODS, choices=(1, 2),
                           help="whole periods averaged at the end of the run (default 2)")
    return arguments


if __name__ == "__main__":
    sys.exit(cli.run(measure, parser()))
