import unittest

from meas import pulses
from meas.waveform import MeasurementError, read
from tests.folder import Folder

VDD = 1.08
EDGE = 20e-9
LAG = 1e-9

# q high for 12 us from 10 us and from 40 us, low for 18 us between
Q_RISES = (10e-6, 40e-6)
HIGH = 12e-6
STOP = 60e-6


class Options:
    def __init__(self, file, stop, vdd=VDD, whole=0.0):
        self.file, self.stop, self.vdd, self.whole = file, stop, vdd, whole


def trapezoid(rise, fall, peak=VDD, edge=EDGE):
    return [(rise, 0.0), (rise + edge, peak), (fall, peak), (fall + edge, 0.0)]


def level_at(points, time):
    """Piecewise-linear value of points, a sorted list of (time, value), zero outside them."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return 0.0


def write(path, clk, q=None, run=None, stop=STOP):
    """Writes the columns clk, q and run sampled at every corner of their outlines."""
    if q is None:
        q = [point for rise in Q_RISES for point in trapezoid(rise, rise + HIGH)]
    if run is None:
        run = [(0.0, VDD), (52.5e-6, VDD), (52.6e-6, 0.0)]
    times = sorted({0.0, stop} | {time for outline in (clk, q, run) for time, _ in outline if time < stop})
    with open(path, "w") as handle:
        handle.write("time clk q run\n")
        for time in times:
            values = [level_at(outline, time) for outline in (clk, q, run)]
            handle.write(" ".join(f"{value:.15e}" for value in [time] + values) + "\n")
    return path


def whole(rise):
    return trapezoid(rise + LAG, rise + HIGH + LAG)


# 0.1 ns up to 0.99 V, 0.1 ns flat, 0.1 ns down: 0.1909 ns above mid-rail
def runt(at, peak=0.99):
    return [(at, 0.0), (at + 0.1e-9, peak), (at + 0.2e-9, peak), (at + 0.3e-9, 0.0)]


RUNT_SHARE = 0.1909e-9 / HIGH


class PulseShareTest(Folder):
    def share(self, clk, **columns):
        path = write(self.path("stop.dat"), clk, **columns)
        return dict(pulses.measure(Options(path, STOP)))["pulse_share"]

    def test_whole_phases_are_one(self):
        clk = whole(Q_RISES[0]) + whole(Q_RISES[1])
        self.assertAlmostEqual(self.share(clk), 1.0, delta=1e-6)

    def test_half_phase_is_one_half(self):
        clk = whole(Q_RISES[0]) + trapezoid(Q_RISES[1] + LAG, Q_RISES[1] + HIGH / 2)
        self.assertAlmostEqual(self.share(clk), 0.5, delta=1e-3)

    def test_runt_is_found_in_either_order(self):
        first = runt(Q_RISES[0] + 30e-9) + whole(Q_RISES[1])
        second = whole(Q_RISES[0]) + runt(Q_RISES[1] + 30e-9)
        for clk in (first, second):
            self.assertAlmostEqual(self.share(clk), RUNT_SHARE, delta=0.01 * RUNT_SHARE)

    def test_runt_below_mid_rail_has_no_width(self):
        clk = whole(Q_RISES[0]) + runt(Q_RISES[1] + 30e-9, peak=0.3)
        self.assertEqual(self.share(clk), 0.0)

    def test_pulse_cut_with_q_counts_against_the_whole_phase(self):
        # a reset ends q and clk together 1.4 ns after q rises
        q = trapezoid(Q_RISES[0], Q_RISES[0] + HIGH) + trapezoid(Q_RISES[1], Q_RISES[1] + 1.4e-9, edge=0.1e-9)
        clk = whole(Q_RISES[0]) + trapezoid(Q_RISES[1] + 0.2e-9, Q_RISES[1] + 1.4e-9, edge=0.1e-9)
        path = write(self.path("stop.dat"), clk, q=q)
        time, wave = read(path, ["clk", "q"], STOP)
        alone = pulses.shortest(pulses.shares(time, wave["clk"], wave["q"], VDD))
        against = pulses.shortest(pulses.shares(time, wave["clk"], wave["q"], VDD, whole=HIGH))
        self.assertAlmostEqual(alone, 1.2 / 1.4, delta=0.01)
        self.assertAlmostEqual(against, 1.2e-9 / HIGH, delta=0.01 * 1.2e-9 / HIGH)

    def test_stop_without_pulse_counts_as_whole(self):
        self.assertEqual(self.share([]), 1.0)

    def test_swapped_edges_are_not_whole(self):
        # clk high while q is low: each pulse lasts the 18 us low phase after a 12 us high phase
        clk = trapezoid(Q_RISES[0] + HIGH + LAG, Q_RISES[1] + LAG)
        self.assertAlmostEqual(self.share(clk), 1.5, delta=1e-3)

    def test_clock_still_running_fails(self):
        with self.assertRaises(MeasurementError):
            self.share(whole(Q_RISES[0]), run=[(0.0, VDD), (STOP, VDD)])

    def test_pulse_cut_off_by_the_record_fails(self):
        with self.assertRaises(MeasurementError):
            self.share(trapezoid(Q_RISES[1] + LAG, STOP + 1e-6))

    def test_pulse_without_q_fails(self):
        with self.assertRaises(MeasurementError):
            self.share(trapezoid(2e-6, 5e-6))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasurementError):
            pulses.measure(Options(self.path("absent.dat"), STOP))

    def test_truncated_file_fails(self):
        path = write(self.path("stop.dat"), whole(Q_RISES[0]))
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text[:len(text) // 2])
        with self.assertRaises(MeasurementError):
            pulses.measure(Options(path, STOP))


class PulseTest(unittest.TestCase):
    def test_pulse_under_way_at_the_start_is_left_out(self):
        time = [0.0, 1e-6, 1.1e-6, 2e-6, 2.1e-6, 3e-6]
        clk = [VDD, VDD, 0.0, 0.0, VDD, VDD]
        with self.assertRaises(MeasurementError):
            pulses.high_pulses(time, clk, VDD)
        self.assertEqual(pulses.high_pulses(time[:4], clk[:4], VDD), [])
