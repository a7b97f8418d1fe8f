import unittest

from benches.leaves import with_ammeters

TOP = """.subckt top vdd vss a y
xone vdd vss a m one
xtwo m y vdd vss two
rload y vss 1k
.ends top
"""


class LeavesTest(unittest.TestCase):
    def test_each_leaf_gets_its_own_supply(self):
        lines = with_ammeters(TOP).splitlines()
        self.assertIn("xone vdd_one vss a m one", lines)
        self.assertIn("xtwo m y vdd_two vss two", lines)
        self.assertIn("vleaf_one vdd vdd_one 0", lines)
        self.assertIn("vleaf_two vdd vdd_two 0", lines)
        self.assertIn("rload y vss 1k", lines)
        self.assertEqual(lines[-1], ".ends top")

    def test_top_without_leaves_fails(self):
        with self.assertRaises(ValueError):
            with_ammeters(".subckt top vdd vss\nrload vdd vss 1k\n.ends top\n")


if __name__ == "__main__":
    unittest.main()
