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
