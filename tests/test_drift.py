import unittest

from meas import drift
from meas.waveform import MeasurementError


class DriftTest(unittest.TestCase):
    def test_error_sign_and_scale(self):
        self.assertAlmostEqual(drift.error_pct(33095.68), 1.0, places=6)
        self.assertAlmostEqual(drift.error_pct(32440.32), -1.0, places=6)

    def test_largest_change_in_either_order(self):
        self.assertAlmostEqual(drift.largest_change_pct(100.0, [98.5, 101.0]), -1.5)
        self.assertAlmostEqual(drift.largest_change_pct(100.0, [101.0, 98.5]), -1.5)
        self.assertAlmostEqual(drift.largest_change_pct(100.0, [101.5, 99.0]), 1.5)
        self.assertAlmostEqual(drift.largest_change_pct(100.0, [99.0, 101.5]), 1.5)

    def test_largest_change_needs_values(self):
        with self.assertRaises(MeasurementError):
            drift.largest_change_pct(100.0, [])
        with self.assertRaises(MeasurementError):
            drift.largest_change_pct(100.0, [0.0])

    def test_best_code_in_either_order(self):
        self.assertEqual(drift.best_code({12: 0.9, 13: -0.4}), 13)
        self.assertEqual(drift.best_code({13: -0.4, 12: 0.9}), 13)
        self.assertEqual(drift.best_code({4: -0.8, 5: 0.3}), 5)
        self.assertEqual(drift.best_code({5: 0.3, 4: -0.8}), 5)

    def test_predicted_code(self):
        # a period 15 % long at code 13 with no delay: 1 + 0.02 code = 1.26 / 1.15, code 4.78
        target = 1 / drift.TARGET_HZ
        self.assertEqual(drift.predicted_code(1.15 * target, 13, 0.0), 5)
        self.assertEqual(drift.predicted_code(target, 13, 1.6e-6), 13)
        # the delay does not scale with the capacitance, so the same period needs code 3.96
        self.assertEqual(drift.predicted_code(1.15 * target, 13, 1.6e-6), 4)
        self.assertEqual(drift.predicted_code(0.9 * target, 13, 0.0), 20)
        self.assertEqual(drift.predicted_code(0.5 * target, 13, 0.0), 31)

    def test_predicted_code_rejects_delay_beyond_half_period(self):
        with self.assertRaises(MeasurementError):
            drift.predicted_code(10e-6, 13, 6e-6)

    def test_code_for_period_on_a_line(self):
        # period 1 % longer per code, the target reached at code 10.5
        target = 1 / drift.TARGET_HZ
        line = {code: target * (1 + 0.01 * (code - 10.5)) for code in (0, 13, 31)}
        self.assertAlmostEqual(drift.code_for_period(line), 10.5, places=6)
        self.assertAlmostEqual(drift.code_for_period(dict(reversed(list(line.items())))), 10.5, places=6)

    def test_code_for_period_held_to_the_range(self):
        target = 1 / drift.TARGET_HZ
        fast = {code: target * (0.5 + 0.01 * code) for code in (0, 13, 31)}
        slow = {code: target * (1.5 + 0.01 * code) for code in (0, 13, 31)}
        self.assertEqual(drift.code_for_period(fast), 31.0)
        self.assertEqual(drift.code_for_period(slow), 0.0)

    def test_code_for_period_rejects_a_falling_period(self):
        with self.assertRaises(MeasurementError):
            drift.code_for_period({0: 3e-5, 13: 2.9e-5, 31: 2.8e-5})
        with self.assertRaises(MeasurementError):
            drift.code_for_period({0: 3e-5, 13: 3.1e-5})

    def test_half_step(self):
        # no delay: the step at code 0 is 2 % of the period, so half of it is 1 %
        self.assertAlmostEqual(drift.half_step_pct(30e-6, 0, 0.0), 1.0)
        self.assertAlmostEqual(drift.half_step_pct(30e-6, 13, 0.0), 100 * 0.02 / 1.26 / 2)
        # the delay takes 10 % of the period and does not scale
        self.assertAlmostEqual(drift.half_step_pct(30e-6, 0, 1.5e-6), 0.9)


if __name__ == "__main__":
    unittest.main()
