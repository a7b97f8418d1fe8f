"""Frequency error and drift figures used by the trim and line benches."""

from .waveform import MeasurementError

TARGET_HZ = 32768.0


def error_pct(frequency, target=TARGET_HZ):
    return 100.0 * (frequency - target) / target


def largest_change_pct(reference, others):
    """The signed change from reference, in %, of whichever of others lies furthest from it."""
    if not others:
        raise MeasurementError("no frequency to compare with the reference")
    if reference <= 0 or any(value <= 0 for value in others):
        raise MeasurementError("a frequency is not positive")
    changes = [100.0 * (value - reference) / reference for value in others]
    return max(changes, key=abs)


def best_code(errors):
    """The code of smallest absolute error from a {code: error_pct} map; ties go to the lower code."""
    if not errors:
        raise MeasurementError("no trim code was simulated")
    return min(sorted(errors), key=lambda code: abs(errors[code]))


def predicted_code(period, code, delay, target=TARGET_HZ, step=0.02, codes=32):
    """The code whose capacitance brings the period to the target, from one period at a known code.

    The period is 2 * (R2 * Cmin * (1 + step * code) + delay), so the RC share scales with
    (1 + step * code) and the comparator delay does not.
    """
    ramp = period / 2 - delay
    if ramp <= 0:
        raise MeasurementError(f"comparator delay {delay:.3g} s exceeds the half period {period / 2:.3g} s")
    wanted = 1 / (2 * target) - delay
    exact = ((1 + step * code) * wanted / ramp - 1) / step
    return min(codes - 1, max(0, round(exact)))


def code_for_period(periods, target=TARGET_HZ, codes=32):
    """The trim code, as a real number, at which the quadratic through three {code: period} points
    reaches the target period, held to the trim range."""
    if len(periods) != 3:
        raise MeasurementError(f"{len(periods)} codes given, three needed")
    points = sorted(periods.items())
    if any(later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
        raise MeasurementError("the period does not rise with the trim code")

    def period(code):
        total = 0.0
        for index, (at, value) in enumerate(points):
            weight = 1.0
            for other, (elsewhere, _) in enumerate(points):
                if other != index:
                    weight *= (code - elsewhere) / (at - elsewhere)
            total += weight * value
        return total

    wanted = 1 / target
    low, high = 0.0, codes - 1.0
    if wanted <= period(low):
        return low
    if wanted >= period(high):
        return high
    for _ in range(60):
        middle = (low + high) / 2
        if period(middle) < wanted:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def half_step_pct(period, code, delay, step=0.02):
    """Half the change of frequency, in %, from one code to the next near a code of known period."""
    ramp = period / 2 - delay
    if ramp <= 0:
        raise MeasurementError(f"comparator delay {delay:.3g} s exceeds the half period {period / 2:.3g} s")
    return 100 * ramp * step / (1 + step * code) / period
