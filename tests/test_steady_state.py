import importlib.util
import os
from pathlib import Path

import pytest

from tests.folder import Folder

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

spec = importlib.util.spec_from_file_location("steady_state", ROOT / "logic" / "steady.py")
steady = importlib.util.module_from_spec(spec)
spec.loader.exec_module(steady)

CELLS = steady.library(LIBRARY)

# a flop on the falling edge of q, its D tied to the given level, and a gate latch open while q is low
NETLIST = """.subckt pair en q rst_n flag gate vdd vss
xqn qn q vdd vss sg13g2_inv_1
xflag flag qn tie rst_n vdd vss sg13g2_dfrbpq_1
xtie tie vdd vss {tie}
xgate gate flag qn vdd vss sg13g2_dlhq_1
.ends
"""


class SteadyStateTest(Folder):
    def lines(self, level, tie="sg13g2_tiehi", running=None):
        path = self.path("logic.spice")
        with open(path, "w") as handle:
            handle.write(NETLIST.format(tie=tie))
        placed = steady.instances(path, CELLS)
        return steady.lines(placed, CELLS, "xdut.xready", running or {"flag": level, "gate": level})

    def test_flop_and_latch_holding_one(self):
        flop, latch = self.lines(1)
        assert flop == (".ic v(xdut.xready.xflag.net1)=0 v(xdut.xready.xflag.net2)=0 v(xdut.xready.xflag.net4)={vdd} "
                        "v(xdut.xready.xflag.net5)={vdd} v(xdut.xready.xflag.net6)=0")
        assert latch == ".ic v(xdut.xready.xgate.qint)={vdd} v(xdut.xready.xgate.qint_b)=0"

    def test_flop_and_latch_holding_zero(self):
        flop, latch = self.lines(0, tie="sg13g2_tielo")
        assert flop == (".ic v(xdut.xready.xflag.net1)={vdd} v(xdut.xready.xflag.net2)={vdd} "
                        "v(xdut.xready.xflag.net4)=0 v(xdut.xready.xflag.net5)=0 v(xdut.xready.xflag.net6)={vdd}")
        assert latch == ".ic v(xdut.xready.xgate.qint)=0 v(xdut.xready.xgate.qint_b)={vdd}"

    def test_state_that_d_would_change_is_refused(self):
        with pytest.raises(steady.StateError, match="D of a"):
            self.lines(0)

    def test_register_without_state_is_refused(self):
        with pytest.raises(steady.StateError, match="no running state"):
            self.lines(1, running={"gate": 1})

    def test_unknown_cell_is_refused(self):
        with pytest.raises(steady.StateError, match="sg13g2_missing_1"):
            self.lines(1, tie="sg13g2_missing_1")
