"""High pulses of clk, each as a share of the q high phase that it follows.

A pulse is any excursion of clk above a fifth of the supply, so a runt that never reaches mid-rail
still counts, with a width of zero. The width is the time spent above mid-rail. The phase that a
pulse follows runs from the last rising edge of q before the pulse ends to the next falling edge of q.
A reset can end q early too, so the phase is counted at no less than the high phase of the
undisturbed clock where that is given.
"""

import sys

from . import clock, cli
from .waveform import MeasurementError, read

DETECT = 0.2


def high_pulses(time, values, vdd):
    """(start, end, width, peak) of each pulse that begins inside the record; start and end are the
    crossings of the detection level. A pulse in progress at the first sample is left out, because its
    start is not recorded, and one still in progress at the last sample fails."""
    detect, middle = DETECT * vdd, vdd / 2
    found = []
    above = values[0] > detect
    skipping = above
    start = width = peak = 0.0
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        earlier, later = time[index - 1], time[index]

        if above and not skipping:
            width += time_above(earlier, later, before, after, middle)
            peak = max(peak, after)

        if not above and after > detect:
            above, skipping = True, False
            start = earlier + (detect - before) / (after - before) * (later - earlier)
            width = time_above(start, later, detect, after, middle)
            peak = after
        elif above and after <= detect:
            end = earlier + (before - detect) / (before - after) * (later - earlier)
            if not skipping:
                found.append((start, end, width, peak))
            above = skipping = False

    if above:
        raise MeasurementError(f"clk is still high at the end of the record, {time[-1]:.6g} s")
    return found


def time_above(earlier, later, before, after, level):
    """Time that a straight segment from (earlier, before) to (later, after) spends above level."""
    if before >= level and after >= level:
        return later - earlier
    if before < level and after < level:
        return 0.0
    crossing = earlier + (level - before) / (after - before) * (later - earlier)
    return later - crossing if after >= level else crossing - earlier


def shares(time, clk, q, vdd, whole=0.0):
    """(phase start, share, peak) of every clk pulse, the share being its width over the q high phase
    that it follows or over whole, whichever is longer."""
    rising, falling = clock.edges(time, q, vdd)
    found = []
    for start, end, width, peak in high_pulses(time, clk, vdd):
        before = [edge for edge in rising if edge < end]
        if not before:
            raise MeasurementError(f"the clk pulse at {start:.6g} s follows no rising edge of q")
        after = [edge for edge in falling if edge > before[-1]]
        if not after:
            raise MeasurementError(f"the q high phase from {before[-1]:.6g} s does not end inside the record")
        found.append((before[-1], width / max(after[0] - before[-1], whole), peak))
    return found


def stopped(time, run, vdd):
    """Fails unless run ends low, so that no clk pulse can follow the record."""
    if run[-1] > DETECT * vdd:
        raise MeasurementError(f"run is still at {run[-1]:.3g} V at the end of the record, {time[-1]:.6g} s")


def shortest(found):
    """The smallest share, or 1.0 where the clock stopped without a pulse."""
    return min((share for _, share, _ in found), default=1.0)


def measure(options):
    time, wave = read(options.file, ["clk", "q", "run"], options.stop)
    stopped(time, wave["run"], options.vdd)
    found = shares(time, wave["clk"], wave["q"], options.vdd, options.whole)
    return [("pulse_share", shortest(found))]


if __name__ == "__main__":
    arguments = cli.parser(__doc__)
    arguments.add_argument("--whole", type=float, default=0.0, help="high phase of the undisturbed clock, s")
    sys.exit(cli.run(measure, arguments))
