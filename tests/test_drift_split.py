import unittest

from benches.drift_split import held
from meas.waveform import MeasurementError

CELLS = """.subckt bedro_timing vdd vss vth vc1
XR2_1 vth n1 vss rppd w=0.5e-6 l=106u
XR2_2 n1 vss vss rppd w=0.5e-6 l=106u
XMD1 vc1 qn vss vss sg13_lv_nmos w=0.3u l=0.13u
Cw1 n1 vss 2f
.ends
.subckt bedro_bias vdd vss vbp
X0 vbp vbp vdd vdd sg13_lv_pmos ad=0.1p
+ w=3u l=10u
XR1 vbp vss vss rppd w=0.5e-6 l=350u
.ends
"""


class HeldTest(unittest.TestCase):
    def test_only_the_group_is_held(self):
        text, count = held(CELLS, {"bedro_timing": {"rppd"}}, -43)
        lines = text.splitlines()
        self.assertEqual(count, 2)
        self.assertIn("XR2_1 vth n1 vss rppd w=0.5e-6 l=106u trise=-43", lines)
        self.assertIn("XMD1 vc1 qn vss vss sg13_lv_nmos w=0.3u l=0.13u", lines)
        self.assertIn("XR1 vbp vss vss rppd w=0.5e-6 l=350u", lines)
        self.assertIn("Cw1 n1 vss 2f", lines)

    def test_continued_instance_is_held_once_at_its_end(self):
        text, count = held(CELLS, {"bedro_bias": {"sg13_lv_pmos"}}, 27)
        self.assertEqual(count, 1)
        self.assertIn("X0 vbp vbp vdd vdd sg13_lv_pmos ad=0.1p w=3u l=10u trise=27", text.splitlines())

    def test_group_of_two_cells(self):
        _, count = held(CELLS, {"bedro_timing": {"sg13_lv_nmos"}, "bedro_bias": {"rppd"}}, 10)
        self.assertEqual(count, 2)

    def test_group_with_nothing_to_hold_fails(self):
        with self.assertRaises(MeasurementError):
            held(CELLS, {"bedro_latch": {"sg13_lv_nmos"}}, -43)
        with self.assertRaises(MeasurementError):
            held(CELLS, {"bedro_timing": {"cap_cmim"}}, -43)


if __name__ == "__main__":
    unittest.main()
