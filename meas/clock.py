"""Edges, periods and duty cycle of a clock waveform."""

from .waveform import MeasurementError


def edges(time, values, vdd, rearm=0.2):
    """Mid-rail crossings, each counted only once the signal has come from within rearm * vdd of a rail.

    The guard keeps a kickback dip near mid-rail from counting as a second edge.
    """
    middle, low, high = vdd / 2, rearm * vdd, (1 - rearm) * vdd
    rising, falling = [], []
    armed_rise, armed_fall = values[0] < middle, values[0] > middle
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before != after:
            moment = time[index - 1] + (middle - before) / (after - before) * (time[index] - time[index - 1])
            if armed_rise and before < middle <= after:
                rising.append(moment)
                armed_rise = False
            if armed_fall and before > middle >= after:
                falling.append(moment)
                armed_fall = False
        armed_rise = armed_rise or after < low
        armed_fall = armed_fall or after > high
    return rising, falling


def periods(rising):
    return [later - earlier for earlier, later in zip(rising, rising[1:])]


def running(time, rising, count):
    """Checks that at least count whole periods exist and that the clock still runs at the end."""
    if len(rising) < count + 1:
        raise MeasurementError(f"{len(rising)} rising edges, {count + 1} needed")
    spans = periods(rising)
    last = sum(spans[-count:]) / count
    if time[-1] - rising[-1] > 1.5 * last:
        raise MeasurementError(f"no edge in the last {time[-1] - rising[-1]:.3g} s, the clock has stopped")
    return spans


def period(time, rising, count):
    spans = running(time, rising, count)
    return sum(spans[-count:]) / count


def duty(time, rising, falling, count):
    """Mean share of each of the last count periods spent high, from a rising edge to the next falling one."""
    running(time, rising, count)
    shares = []
    for start, stop in zip(rising[-count - 1:-1], rising[-count:]):
        inside = [edge for edge in falling if start < edge < stop]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges between rising edges at {start:.6g} and {stop:.6g} s")
        shares.append((inside[0] - start) / (stop - start))
    return sum(shares) / count


def delays(starts, ends, window):
    """For each end, the time since the latest start before it, which must lie within window."""
    found = []
    for end in ends:
        before = [start for start in starts if end - window < start < end]
        if not before:
            raise MeasurementError(f"no starting crossing within {window:.3g} s before the edge at {end:.6g} s")
        found.append(end - before[-1])
    return found
