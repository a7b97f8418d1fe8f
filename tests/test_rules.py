import os
import subprocess
import sys
import unittest

from tests import rules_layouts
from tests.folder import Folder

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout", "rules.py")
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


class RulesTest(Folder):
    def run_rules(self, *paths):
        result = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)
        counts = {}
        for line in result.stdout.splitlines():
            name, rule, count = line.split()
            counts.setdefault(name, {})[rule] = int(count)
        return result.returncode, counts

    def assertCounts(self, path, **expected):
        """Every rule is reported once, with zero unless given in expected (dots written as underscores)."""
        code, counts = self.run_rules(path)
        name = os.path.splitext(os.path.basename(path))[0]
        wanted = {rule: expected.get(rule.replace(".", "_"), 0) for rule in RULES}
        self.assertEqual(counts, {name: wanted})
        self.assertEqual(code, 1 if any(wanted.values()) else 0)

    def assertUnreadable(self, path):
        code, counts = self.run_rules(path)
        self.assertNotEqual(code, 0)
        self.assertEqual(counts, {})

    # whole layout
    def test_clean_layout_passes(self):
        self.assertCounts(rules_layouts.clean(self.path("clean.gds")))

    # LU.b
    def test_nplus_25um_from_tie(self):
        self.assertCounts(rules_layouts.latchup(self.path("far.gds"), 25), LU_b=1)

    def test_nplus_just_inside_20um(self):
        self.assertCounts(rules_layouts.latchup(self.path("near.gds"), 19.9))

    def test_nplus_at_20um(self):
        self.assertCounts(rules_layouts.latchup(self.path("limit.gds"), 20))

    def test_nplus_just_beyond_20um(self):
        self.assertCounts(rules_layouts.latchup(self.path("beyond.gds"), 20.1), LU_b=1)

    def test_distance_is_euclidean(self):
        self.assertCounts(rules_layouts.diagonal_latchup(self.path("diagonal_far.gds"), 15), LU_b=1)
        self.assertCounts(rules_layouts.diagonal_latchup(self.path("diagonal_near.gds"), 13))

    def test_tie_without_contact_does_not_count(self):
        self.assertCounts(rules_layouts.latchup(self.path("floating.gds"), 5, far=False, contact=False), LU_b=1)

    def test_nwell_holds_neither_ties_nor_checked_nplus(self):
        self.assertCounts(rules_layouts.nwell_latchup(self.path("nwell.gds")), LU_b=1)

    # Metal1
    def test_wide_metal1_at_020(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("m1_020.gds"), "M1", 0.4, 0.20, 2), M1_e=1)

    def test_wide_metal1_at_022(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("m1_022.gds"), "M1", 0.4, 0.22, 2))

    def test_wide_beside_narrow_metal1(self):
        path = rules_layouts.metal_pair(self.path("m1_mixed.gds"), "M1", 0.4, 0.20, 2, other_width=0.16)
        self.assertCounts(path, M1_e=1)

    def test_narrow_metal1_ignored(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("m1_narrow.gds"), "M1", 0.3, 0.20, 2))

    def test_short_run_metal1_ignored(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("m1_short.gds"), "M1", 0.4, 0.20, 0.9))

    # Metal2 to Metal5
    def test_wide_metal2_at_023(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("m2_023.gds"), "M2", 0.5, 0.23, 2), M2_e=1)

    def test_wide_metal2_at_024(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("m2_024.gds"), "M2", 0.5, 0.24, 2))

    def test_metal2_below_its_width_ignored(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("m2_narrow.gds"), "M2", 0.35, 0.20, 2))

    def test_upper_metals(self):
        for metal in ["M3", "M4", "M5"]:
            with self.subTest(metal=metal):
                path = rules_layouts.metal_pair(self.path(f"{metal}.gds"), metal, 0.5, 0.23, 2)
                self.assertCounts(path, **{f"{metal}_e": 1})

    # 10 um lines
    def test_10um_lines_at_05(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("m1_huge.gds"), "M1", 10.5, 0.5, 12), M1_f=1)
        self.assertCounts(rules_layouts.metal_pair(self.path("m3_huge.gds"), "M3", 10.5, 0.5, 12), M3_f=1)

    def test_10um_lines_at_06(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("m1_huge_ok.gds"), "M1", 10.5, 0.6, 12))
        self.assertCounts(rules_layouts.metal_pair(self.path("m3_huge_ok.gds"), "M3", 10.5, 0.6, 12))

    def test_10um_rule_needs_both_width_and_run(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("m1_9um.gds"), "M1", 9.5, 0.5, 12))
        self.assertCounts(rules_layouts.metal_pair(self.path("m1_run9.gds"), "M1", 10.5, 0.5, 12, shift=3))
        self.assertCounts(rules_layouts.metal_pair(self.path("m1_run11.gds"), "M1", 10.5, 0.5, 12, shift=1), M1_f=1)

    # TopMetal2
    def test_topmetal2_at_4um(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("tm2_4.gds"), "TM2", 6, 4, 60), TM2_bR=1)

    def test_topmetal2_at_5um(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("tm2_5.gds"), "TM2", 6, 5, 60))

    def test_topmetal2_short_run_ignored(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("tm2_run.gds"), "TM2", 6, 4, 60, shift=15))

    def test_narrow_topmetal2_ignored(self):
        self.assertCounts(rules_layouts.metal_pair(self.path("tm2_narrow.gds"), "TM2", 4, 4, 60))

    # unreadable input
    def test_missing_file(self):
        self.assertUnreadable(self.path("missing.gds"))

    def test_empty_file(self):
        open(self.path("empty.gds"), "w").close()
        self.assertUnreadable(self.path("empty.gds"))

    def test_garbled_file(self):
        path = rules_layouts.clean(self.path("garbled.gds"))
        with open(path, "r+b") as handle:
            handle.seek(40)
            handle.write(bytes(range(7, 250)))
        self.assertUnreadable(path)

    def test_truncated_file(self):
        path = rules_layouts.clean(self.path("truncated.gds"))
        with open(path, "r+b") as handle:
            handle.truncate(os.path.getsize(path) // 2)
        self.assertUnreadable(path)

    def test_other_format(self):
        path = self.path("clean.oas")
        rules_layouts.clean(path)
        self.assertUnreadable(path)

    def test_two_top_cells(self):
        self.assertUnreadable(rules_layouts.two_tops(self.path("two.gds")))

    def test_no_shapes(self):
        self.assertUnreadable(rules_layouts.no_shapes(self.path("blank.gds")))

    def test_good_file_beside_missing_one(self):
        good = rules_layouts.clean(self.path("clean.gds"))
        code, counts = self.run_rules(good, self.path("missing.gds"))
        self.assertNotEqual(code, 0)
        self.assertEqual(list(counts), ["clean"])
        self.assertEqual(sorted(counts["clean"]), sorted(RULES))


if __name__ == "__main__":
    unittest.main()
