"""Settling time and final value of the reference current after a supply ramp from time zero."""

import sys

from . import cli
from .waveform import MeasurementError, average, read

DESIGN_CURRENT = 100e-9
TOLERANCE = 0.05
FINAL_WINDOW = 10e-6
FLAT_WINDOW = 50e-6
FLATNESS = 0.01


def settling(time, current, final):
    """Earliest time after which the current stays within the tolerance of its final value."""
    index = len(time)
    while index > 0 and abs(current[index - 1] - final) <= TOLERANCE * abs(final):
        index -= 1
    if index == len(time):
        raise MeasurementError("the last sample lies outside the settling band")
    return time[index] if index else time[0]


def measure(options):
    time, wave = read(options.file, ["iref"], options.stop)
    current = wave["iref"]
    final = average(time, current, time[-1] - FINAL_WINDOW, time[-1])
    if not 0.5 * DESIGN_CURRENT <= final <= 2 * DESIGN_CURRENT:
        raise MeasurementError(f"final current {final * 1e9:.3g} nA lies outside 50 % to 200 % "
                               f"of {DESIGN_CURRENT * 1e9:.3g} nA")
    tail = [value for moment, value in zip(time, current) if moment >= time[-1] - FLAT_WINDOW]
    if max(tail) - min(tail) > FLATNESS * final:
        raise MeasurementError(f"the current still moves by {(max(tail) - min(tail)) / final:.2%} "
                               f"in the last {FLAT_WINDOW * 1e6:.3g} us")
    settle = settling(time, current, final)
    return [("settle_us", 1e6 * settle), ("iref_na", 1e9 * final)]


if __name__ == "__main__":
    sys.exit(cli.run(measure, cli.parser(__doc__)))
