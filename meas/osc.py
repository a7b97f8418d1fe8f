"""Rising clk edges of a run, and the frequency, divided frequency, duty cycle and comparator delay
of a running oscillator.

The delay runs from vc1 crossing vth to the falling edge of clk that the reset causes, so it holds
the comparator, the latch and the buffers. Two periods are read between rising edges, with the
divided clock, and one period between the last two falling edges. A complete run with too few edges
for the periods asked gives the count of rising edges alone, so that a stalled oscillator fails its
row by a figure.
"""

import sys

from . import clock, cli
from .waveform import crossings, read

PERIODS = 2


def one_period(time, rising, falling):
    """Period and duty cycle between the last two falling edges, with the one rising edge between."""
    if len(falling) < 2:
        return None
    inside = [edge for edge in rising if falling[-2] < edge < falling[-1]]
    if len(inside) != 1:
        return None
    period = falling[-1] - falling[-2]
    if time[-1] - falling[-1] > 1.5 * period:
        raise MeasurementError(f"no edge in the last {time[-1] - falling[-1]:.3g} s, the clock has stopped")
    return period, (falling[-1] - inside[0]) / period


def measure(options):
    periods = getattr(options, "periods", PERIODS)
    time, wave = read(options.file, ["clk", "div", "vc1", "vth"], options.stop)
    rising, falling = clock.edges(time, wave["clk"], options.vdd)
    edge_count = [("clk_edges", len(rising))]

    if periods == 1:
        found = one_period(time, rising, falling)
        if found is None:
            return edge_count
        period, duty = found
        figures = edge_count + [("freq_khz", 1e-3 / period)]
    else:
        if len(rising) < periods + 1:
            return edge_count
        period = clock.period(time, rising, periods)
        duty = clock.duty(time, rising, falling, periods)
        divided_rising, _ = clock.edges(time, wave["div"], options.vdd)
        figures = edge_count + [("freq_khz", 1e-3 / period),
                                ("divided_khz", 1e-3 / clock.period(time, divided_rising, 1))]

    ramp = [vc - vth for vc, vth in zip(wave["vc1"], wave["vth"])]
    ramp_crossings = crossings(time, ramp, 0.0, +1)
    delay = clock.delays(ramp_crossings, falling[-periods:], period / 2)

    return figures + [("duty_pct", 100 * duty), ("td_us", 1e6 * sum(delay) / len(delay))]


def parser():
    arguments = cli.parser(__doc__)
    arguments.add_argument("--periods", type=int, default=PERIODS, choices=(1, 2),
                           help="whole periods read at the end of the run (default 2)")
    return arguments


if __name__ == "__main__":
    sys.exit(cli.run(measure, parser()))
