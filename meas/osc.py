"""Frequency, divided frequency, duty cycle and comparator delay of a running oscillator.

The delay runs from vc1 crossing vth to the falling edge of clk that the reset causes, so it holds
the comparator, the latch and the buffers.
"""

import sys

from . import clock, cli
from .waveform import crossings, read

PERIODS = 2


def measure(options):
    time, wave = read(options.file, ["clk", "div", "vc1", "vth"], options.stop)
    rising, falling = clock.edges(time, wave["clk"], options.vdd)
    period = clock.period(time, rising, PERIODS)
    duty = clock.duty(time, rising, falling, PERIODS)

    divided_rising, _ = clock.edges(time, wave["div"], options.vdd)
    divided = clock.period(time, divided_rising, 1)

    ramp = [vc - vth for vc, vth in zip(wave["vc1"], wave["vth"])]
    ramp_crossings = crossings(time, ramp, 0.0, +1)
    delay = clock.delays(ramp_crossings, falling[-PERIODS:], period / 2)

    return [("freq_khz", 1e-3 / period), ("divided_khz", 1e-3 / divided),
            ("duty_pct", 100 * duty), ("td_us", 1e6 * sum(delay) / len(delay))]


if __name__ == "__main__":
    sys.exit(cli.run(measure, cli.parser(__doc__)))
