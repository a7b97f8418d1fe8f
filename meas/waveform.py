"""Reading and slicing of the waveform files that the benches write with wrdata."""

import math


class MeasurementError(Exception):
    pass


def read(path, columns, stop_time):
    """Returns (time, {name: values}) for the named columns of an ngspice wrdata file.

    The file must have been written with wr_singlescale and wr_vecnames. It fails when the file is
    missing, a line does not parse, time runs backwards, or the run ended before stop_time.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")

    rows = text.splitlines()
    if not rows:
        raise MeasurementError(f"{path} is empty")
    header = rows[0].split()
    if not header or header[0] != "time":
        raise MeasurementError(f"{path} has no header line starting with time")
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path} ends in the middle of a line")

    time = []
    values = {name: [] for name in columns}
    places = {name: header.index(name) for name in columns}
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number} does not parse")
        if not all(math.isfinite(value) for value in numbers):
            raise MeasurementError(f"{path} line {number} holds a value that is not finite")
        if time and numbers[0] < time[-1]:
            raise MeasurementError(f"{path} line {number}: time runs backwards")
        if time and numbers[0] == time[-1]:
            # ngspice writes a breakpoint twice, keep the later sample
            time.pop()
            for name in columns:
                values[name].pop()
        time.append(numbers[0])
        for name in columns:
            values[name].append(numbers[places[name]])

    if len(time) < 2:
        raise MeasurementError(f"{path} holds fewer than two samples")
    if time[-1] < stop_time * (1 - 1e-6):
        raise MeasurementError(f"{path} stops at {time[-1]:.6g} s, before the end of the run at {stop_time:.6g} s")
    return time, values


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (direction +1) or falling (-1), interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def average(time, values, start, stop):
    """Mean of values over [start, stop] by the trapezoid rule on the samples inside."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s lies outside the run")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        area += 0.5 * (at_left + at_right) * (right - left)
    return area / (stop - start)
