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


if __name__ == "__main__":
    unittest.main()
