"""Average supply current over the last whole clock periods of a run."""

import sys

from . import clock, cli
from .waveform import MeasurementError, average, read

PERIODS = 2


def measure(options):
    time, wave = read(options.file, ["clk", "idd"], options.stop)
    rising, _ = clock.edges(time, wave["clk"], options.vdd)
    clock.running(time, rising, PERIODS)
    current = average(time, wave["idd"], rising[-PERIODS - 1], rising[-1])
    if current <= 0:
        raise MeasurementError(f"supply current {current:.3g} A is not positive, check the sign of idd")
    return [("idd_ua", 1e6 * current)]


if __name__ == "__main__":
    sys.exit(cli.run(measure, cli.parser(__doc__)))
