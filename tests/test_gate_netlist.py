import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

spec = importlib.util.spec_from_file_location("spice_writer", ROOT / "logic" / "spice.py")
writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(writer)


def case():
    return (CASES / "gates.v").read_text()


def test_cells_in_kit_pin_order():
    text = writer.convert(case(), LIBRARY)
    lines = text.splitlines()
    assert lines[0] == ".subckt pair a b y q vdd vss"
    assert "x_0_ _0_ a b vdd vss sg13g2_nand2_1" in lines
    assert "xq q a _0_ b vdd vss sg13g2_dfrbpq_1" in lines
    assert "xy y _0_ vdd vss sg13g2_inv_1" in lines
    assert lines[-1] == ".ends"


def test_assign_is_refused():
    text = case().replace("  sg13g2_inv_1 _2_ (.A(_0_), .Y(y));", "  assign y = _0_;")
    with pytest.raises(writer.NetlistError, match="assign"):
        writer.convert(text, LIBRARY)


def test_unknown_cell_is_refused():
    text = case().replace("sg13g2_inv_1", "sg13g2_missing_1")
    with pytest.raises(writer.NetlistError, match="sg13g2_missing_1"):
        writer.convert(text, LIBRARY)


def test_pin_that_the_cell_lacks_is_refused():
    text = case().replace(".A(_0_), .Y(y)", ".A(_0_), .Z(y)")
    with pytest.raises(writer.NetlistError, match="lacks"):
        writer.convert(text, LIBRARY)
