"""Synthetic waveforms of known period and duty cycle, written as ngspice wrdata files."""

import math


def square(time, period, duty, vdd, delay=0.0, rise=20e-9):
    """A trapezoidal clock: high from delay + k*period for duty*period, edges of rise seconds."""
    phase = (time - delay) % period
    high = duty * period
    if time < delay:
        return 0.0
    if phase < rise:
        return vdd * phase / rise
    if phase < high:
        return vdd
    if phase < high + rise:
        return vdd * (1 - (phase - high) / rise)
    return 0.0


def write(path, columns, stop, step, signals):
    """signals maps each column name to a function of time."""
    count = int(round(stop / step))
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + columns) + "\n")
        for index in range(count + 1):
            time = index * step
            values = [signals[name](time) for name in columns]
            handle.write(" ".join(f"{value:.12e}" for value in [time] + values) + "\n")


def settling_current(time, final, tau, start):
    if time < start:
        return 0.0
    return final * (1 - math.exp(-(time - start) / tau))
