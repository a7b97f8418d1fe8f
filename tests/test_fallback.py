import os
import stat
import unittest
from unittest import mock

from benches import trim
from tests.folder import Folder

# stands in for ngspice: it stops like the solver when the deck holds a step control option that
# LOOSE names and the file named by FAIL_ALWAYS does not exist, and fails every run when it does
FAKE_NGSPICE = """#!/bin/sh
if grep -q "$LOOSE" run.sp && [ ! -e "$FAIL_ALWAYS" ]; then
  echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 1.25e-19: trouble with node "vdd"'
  exit 0
fi
if [ -e "$FAIL_ALWAYS" ]; then
  echo 'Transient solution failed'
  exit 1
fi
echo done
"""

BODY = ".param code=13\n.tran 100n 10u\n.control\nrun\n.endc\n.end"


class Fallback(Folder):
    def setUp(self):
        super().setUp()
        tools = self.path("bin")
        os.makedirs(tools)
        fake = os.path.join(tools, "ngspice")
        with open(fake, "w") as handle:
            handle.write(FAKE_NGSPICE)
        os.chmod(fake, os.stat(fake).st_mode | stat.S_IEXEC)
        with open(self.path("header.spice"), "w") as handle:
            handle.write(".temp 27\n.param vdd=1.2\n")
        self.environment = {"PATH": tools + os.pathsep + os.environ["PATH"], "SIGNOFF_DIR": self.folder.name,
                            "SIGNOFF_HEADER": self.path("header.spice"), "SIGNOFF_NETLIST": "cells.spice",
                            "FAIL_ALWAYS": self.path("fail_always"), "LOOSE": "trtol=7"}

    def run_deck(self):
        with mock.patch.dict(os.environ, self.environment):
            return trim.run_deck("point", "title", 27, 1.2, BODY)

    def test_solver_stops_run_tight_setting(self):
        folder, status = self.run_deck()
        self.assertEqual(status, 0)
        for label, _ in trim.LOOSER_STEPS:
            with open(os.path.join(folder, f"{label}.log")) as log:
                self.assertIn("Timestep too small", log.read())
        with open(os.path.join(folder, "run.log")) as log:
            self.assertEqual(log.read().strip(), "done")
        with open(os.path.join(folder, "run.sp")) as deck:
            self.assertNotIn("trtol=7", deck.read())

    def test_second_setting_kept_when_first_stops(self):
        self.environment["LOOSE"] = "reltol=3e-5"
        folder, status = self.run_deck()
        self.assertEqual(status, 0)
        with open(os.path.join(folder, "run.sp")) as deck:
            self.assertIn(trim.LOOSER_STEPS[1][1] + "\n.control", deck.read())
        self.assertTrue(os.path.exists(os.path.join(folder, "fast.log")))
        self.assertFalse(os.path.exists(os.path.join(folder, "medium.log")))

    def test_fast_run_kept_when_it_ends(self):
        with mock.patch.object(trim, "SOLVER_FAILURES", ("never printed",)), \
                mock.patch.object(trim.subprocess, "run", return_value=mock.Mock(returncode=0)):
            folder, status = self.run_deck()
        self.assertEqual(status, 0)
        with open(os.path.join(folder, "run.sp")) as deck:
            text = deck.read()
        self.assertIn(trim.LOOSER_STEPS[0][1] + "\n.control", text)
        self.assertFalse(os.path.exists(os.path.join(folder, "fast.log")))

    def test_both_failing_give_failure(self):
        with open(self.path("fail_always"), "w"):
            pass
        _, status = self.run_deck()
        self.assertNotEqual(status, 0)

    def test_stop_with_deck_settings_fails(self):
        self.environment["LOOSE"] = "."
        _, status = self.run_deck()
        self.assertNotEqual(status, 0)

    def test_deck_without_control_section_fails(self):
        with mock.patch.dict(os.environ, self.environment):
            with self.assertRaises(trim.MeasurementError):
                trim.run_deck("point", "title", 27, 1.2, ".tran 100n 10u\n.end")


if __name__ == "__main__":
    unittest.main()
