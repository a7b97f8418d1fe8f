import subprocess
import sys
import unittest

CELLS = ["bedro_bias", "bedro_mirror", "bedro_comparator", "bedro_timing", "bedro_latch"]


class GeneratedSchematicTest(unittest.TestCase):
    def test_each_schematic_matches_its_generator(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                typed = subprocess.run([sys.executable, f"{cell}_gen.py"], cwd="xschem", capture_output=True,
                                       text=True, check=True).stdout
                with open(f"xschem/{cell}.sch") as handle:
                    self.assertEqual(handle.read(), typed)


if __name__ == "__main__":
    unittest.main()
