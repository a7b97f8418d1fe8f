import contextlib
import io
import os
import unittest

from meas import bias, cli, clock, current, osc, startup
from meas.waveform import MeasurementError, read
from tests import synthetic
from tests.folder import Folder

VDD = 1.2
CASES = os.path.join(os.path.dirname(__file__), "cases")


class Options:
    def __init__(self, file, stop, vdd=VDD):
        self.file, self.stop, self.vdd = file, stop, vdd


def oscillator(period, duty, stop_at=None, delay=0.3e-6):
    """clk, its divide-by-two, and a ramp on vc1 that crosses vth 1.5 us before each falling edge of clk."""
    def alive(function):
        return lambda time: function(time) if stop_at is None or time < stop_at else 0.0
    clk = alive(lambda time: synthetic.square(time, period, duty, VDD, delay))
    div = alive(lambda time: synthetic.square(time, 2 * period, 0.5, VDD, delay))
    crossing = delay + duty * period - 1.5e-6
    ramp = alive(lambda time: 0.3 + 0.021e6 * (((time - crossing + period / 2) % period) - period / 2))
    return {"clk": clk, "div": div, "vc1": ramp, "vth": lambda time: 0.3}


OSC_COLUMNS = ["clk", "div", "vc1", "vth"]


class OscTest(Folder):
    def write(self, stop, **shape):
        path = self.path("osc.dat")
        synthetic.write(path, OSC_COLUMNS, stop, 10e-9, oscillator(**shape))
        return path

    def test_known_period_and_duty(self):
        path = self.write(100e-6, period=30.5e-6, duty=0.3)
        figures = dict(osc.measure(Options(path, 100e-6)))
        self.assertAlmostEqual(figures["freq_khz"], 1e-3 / 30.5e-6, delta=0.002)
        self.assertAlmostEqual(figures["divided_khz"], 0.5e-3 / 30.5e-6, delta=0.002)
        self.assertAlmostEqual(figures["duty_pct"], 30.0, delta=0.1)
        self.assertAlmostEqual(figures["td_us"], 1.5, delta=0.05)

    def one_period(self, stop, duty):
        path = self.write(stop, period=30.5e-6, duty=duty)
        options = Options(path, stop)
        options.periods = 1
        return osc.measure(options)

    def test_one_period_between_falling_edges(self):
        # falling edges at 21.65 and 52.15 us, the rising edge at 30.8 us between them
        for duty in (0.3, 0.7):
            figures = dict(self.one_period(53e-6 if duty == 0.7 else 45e-6, duty))
            self.assertEqual(figures["clk_edges"], 2)
            self.assertAlmostEqual(figures["freq_khz"], 1e-3 / 30.5e-6, delta=0.002)
            self.assertAlmostEqual(figures["duty_pct"], 100 * duty, delta=0.1)
            self.assertAlmostEqual(figures["td_us"], 1.5, delta=0.05)
            self.assertNotIn("divided_khz", figures)

    def test_one_period_needs_two_falling_edges(self):
        self.assertEqual(self.one_period(40e-6, 0.7), [("clk_edges", 2)])

    def test_stopped_oscillator_fails(self):
        path = self.write(200e-6, period=30.5e-6, duty=0.5, stop_at=110e-6)
        with self.assertRaises(MeasurementError):
            osc.measure(Options(path, 200e-6))

    def test_too_few_edges_give_the_count_alone(self):
        path = self.write(40e-6, period=30.5e-6, duty=0.5)
        self.assertEqual(osc.measure(Options(path, 40e-6)), [("clk_edges", 2)])

    def test_stalled_oscillator_counts_no_edge(self):
        path = self.write(100e-6, period=30.5e-6, duty=0.5, stop_at=0.0)
        self.assertEqual(osc.measure(Options(path, 100e-6)), [("clk_edges", 0)])

    def test_running_oscillator_counts_its_edges(self):
        path = self.write(100e-6, period=30.5e-6, duty=0.5)
        self.assertEqual(osc.measure(Options(path, 100e-6))[0], ("clk_edges", 4))

    def test_run_cut_short_fails(self):
        path = self.write(100e-6, period=30.5e-6, duty=0.5)
        with self.assertRaises(MeasurementError):
            osc.measure(Options(path, 150e-6))


class FileTest(Folder):
    def test_missing_file_fails(self):
        with self.assertRaises(MeasurementError):
            read(self.path("absent.dat"), ["clk"], 1e-6)

    def test_truncated_file_fails(self):
        with self.assertRaises(MeasurementError):
            read(os.path.join(CASES, "truncated.dat"), ["clk"], 4e-9)

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasurementError):
            read(os.path.join(CASES, "garbled.dat"), ["clk"], 4e-9)

    def test_swapped_edges_fail(self):
        with self.assertRaises(MeasurementError):
            read(os.path.join(CASES, "swapped.dat"), ["clk"], 4e-9)

    def test_missing_column_fails(self):
        with self.assertRaises(MeasurementError):
            read(os.path.join(CASES, "good.dat"), ["div"], 4e-9)

    def test_repeated_time_keeps_the_later_sample(self):
        time, values = read(os.path.join(CASES, "repeated.dat"), ["clk"], 4e-9)
        self.assertEqual(time, [0.0, 1e-9, 2e-9, 3e-9, 4e-9])
        self.assertEqual(values["clk"][2], 1.2)

    def test_good_case_reads(self):
        time, values = read(os.path.join(CASES, "good.dat"), ["clk"], 4e-9)
        self.assertEqual(len(time), 5)
        self.assertEqual(values["clk"][2], 1.2)


class ClockTest(unittest.TestCase):
    def test_duty_tells_high_from_low(self):
        time = [index * 1e-8 for index in range(10001)]
        for share in (0.3, 0.7):
            wave = [synthetic.square(moment, 10e-6, share, VDD, 0.5e-6) for moment in time]
            rising, falling = clock.edges(time, wave, VDD)
            self.assertAlmostEqual(clock.duty(time, rising, falling, 4), share, delta=0.002)


class GlitchTest(unittest.TestCase):
    def test_dip_near_mid_rail_is_one_edge(self):
        # a rising edge that dips back 50 mV under mid-rail 7 ns after crossing it
        time = [index * 1e-9 for index in range(200)]
        wave = [0.0 if moment < 50e-9 else 0.62 if moment < 57e-9 else 0.55 if moment < 64e-9 else 0.65
                if moment < 100e-9 else 1.2 for moment in time]
        rising, falling = clock.edges(time, wave, VDD)
        self.assertEqual(len(rising), 1)
        self.assertEqual(falling, [])
        self.assertAlmostEqual(rising[0], 49.97e-9, delta=0.1e-9)


class StartupTest(Folder):
    def run_case(self, settle_at, stop, stop_at=None, ready_at=333e-6, ready_falls_at=None):
        period = 30.5e-6

        def clk(time):
            if time < 150e-6 or stop_at is not None and time > stop_at:
                return 0.0
            stretch = 1.1 if time < settle_at else 1.0
            return synthetic.square(time, period * stretch, 0.5, VDD, 150e-6)

        def ready(time):
            if ready_at is None or time < ready_at or ready_falls_at is not None and time > ready_falls_at:
                return 0.0
            return VDD * min(1.0, (time - ready_at) / 20e-9)
        path = self.path("startup.dat")
        synthetic.write(path, ["clk", "ready"], stop, 20e-9, {"clk": clk, "ready": ready})
        return startup.measure(Options(path, stop))

    def test_settled_clock(self):
        figures = dict(self.run_case(settle_at=0.0, stop=1.2e-3))
        self.assertAlmostEqual(figures["first_edge_us"], 150.0, delta=0.1)

    def test_late_settling_is_seen(self):
        # before 400 us the period is 10 % long, so the first valid edge is the first one after it
        figures = dict(self.run_case(settle_at=400e-6, stop=1.2e-3))
        self.assertGreater(figures["first_edge_us"], 400.0)
        self.assertLess(figures["first_edge_us"], 400.0 + 2 * 30.5)

    def test_stopped_oscillator_fails(self):
        with self.assertRaises(MeasurementError):
            self.run_case(settle_at=0.0, stop=1.2e-3, stop_at=900e-6)

    def test_too_few_settled_periods_fail(self):
        with self.assertRaises(MeasurementError):
            self.run_case(settle_at=1.0e-3, stop=1.2e-3)

    def test_ready_rise(self):
        figures = dict(self.run_case(settle_at=0.0, stop=1.2e-3))
        self.assertAlmostEqual(figures["ready_us"], 333.01, delta=0.1)

    def test_ready_never_rising_fails(self):
        with self.assertRaises(MeasurementError):
            self.run_case(settle_at=0.0, stop=1.2e-3, ready_at=None)

    def test_ready_falling_again_fails(self):
        with self.assertRaises(MeasurementError):
            self.run_case(settle_at=0.0, stop=1.2e-3, ready_falls_at=800e-6)

    def test_truncated_file_prints_nothing(self):
        self.run_case(settle_at=0.0, stop=1.2e-3)
        path = self.path("startup.dat")
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text[:len(text) // 2])
        self.assertEqual(self.command_line(path), (1, ""))

    def test_garbled_file_prints_nothing(self):
        self.run_case(settle_at=0.0, stop=1.2e-3)
        path = self.path("startup.dat")
        with open(path) as handle:
            lines = handle.read().splitlines(keepends=True)
        lines[len(lines) // 2] = "5.0e-04 0.0 nan.0\n"
        with open(path, "w") as handle:
            handle.writelines(lines)
        self.assertEqual(self.command_line(path), (1, ""))

    def test_missing_file_prints_nothing(self):
        self.assertEqual(self.command_line(self.path("absent.dat")), (1, ""))

    def command_line(self, path):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = cli.run(startup.measure, cli.parser(""), ["--file", path, "--stop", "1.2e-3", "--vdd", str(VDD)])
        return status, output.getvalue()


class BiasTest(Folder):
    def run_case(self, final, tau, stop=400e-6):
        path = self.path("bias.dat")
        synthetic.write(path, ["iref"], stop, 0.1e-6,
                        {"iref": lambda time: synthetic.settling_current(time, final, tau, 50e-6)})
        return bias.measure(Options(path, stop))

    def test_known_settling(self):
        figures = dict(self.run_case(100e-9, 10e-6))
        # exp(-t/tau) = 0.05 at t = tau * ln 20
        self.assertAlmostEqual(figures["settle_us"], 50 + 10 * 2.9957, delta=0.2)
        self.assertAlmostEqual(figures["iref_na"], 100.0, delta=0.1)

    def test_dead_reference_fails(self):
        with self.assertRaises(MeasurementError):
            self.run_case(1e-12, 10e-6)

    def test_current_far_above_design_fails(self):
        with self.assertRaises(MeasurementError):
            self.run_case(250e-9, 10e-6)

    def test_wrong_sign_fails(self):
        with self.assertRaises(MeasurementError):
            self.run_case(-100e-9, 10e-6)

    def test_still_moving_at_the_end_fails(self):
        with self.assertRaises(MeasurementError):
            self.run_case(100e-9, 150e-6)


class CurrentTest(Folder):
    def run_case(self, amps, stop=100e-6, periods=2):
        path = self.path("current.dat")
        period = 30.5e-6
        signals = {"clk": lambda time: synthetic.square(time, period, 0.5, VDD, 1e-6),
                   "idd": lambda time: amps * (2.0 if (time - 1e-6) % period < 1e-6 else 1.0)}
        synthetic.write(path, ["clk", "idd"], stop, 10e-9, signals)
        options = Options(path, stop)
        options.periods = periods
        return current.measure(options)

    def test_known_average_over_one_period(self):
        # falling edges at 16.25 and 46.75 us, each period doubled for 1 us after its rising edge
        figures = dict(self.run_case(0.8e-6, stop=50e-6, periods=1))
        self.assertAlmostEqual(figures["idd_ua"], 0.8 * (1 + 1 / 30.5), delta=0.002)

    def test_one_period_needs_two_falling_edges(self):
        with self.assertRaises(MeasurementError):
            self.run_case(0.8e-6, stop=40e-6, periods=1)

    def test_known_average(self):
        figures = dict(self.run_case(0.8e-6))
        # doubled for 1 us of each 30.5 us period
        self.assertAlmostEqual(figures["idd_ua"], 0.8 * (1 + 1 / 30.5), delta=0.002)

    def test_negative_current_fails(self):
        with self.assertRaises(MeasurementError):
            self.run_case(-0.8e-6)


if __name__ == "__main__":
    unittest.main()
