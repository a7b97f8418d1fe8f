import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("size_comparator", ROOT / "sizing" / "size_comparator.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def gmid_case():
    return sizing.read_table(CASES / "sizing_gmid.csv", sizing.GMID_COLUMNS)


def early_case():
    return sizing.read_table(CASES / "sizing_early.csv", sizing.EARLY_COLUMNS)


# gain arithmetic

def test_gain_of_plan_example():
    avo = sizing.open_loop_gain(1, 20, 10, 10)
    assert avo == pytest.approx(100)
    assert sizing.decibels(avo) == pytest.approx(40)


def test_gain_uses_mirror_gain_and_parallel_early_voltages():
    assert sizing.open_loop_gain(2, 20, 10, 30) == pytest.approx(300)
    assert sizing.open_loop_gain(1, 22, 7, 64) == pytest.approx(22 * 7 * 64 / 71)


def test_mirror_gain_is_output_over_input():
    assert sizing.mirror_gain(0.04, 0.02) == pytest.approx(2)
    assert sizing.mirror_gain(0.02, 0.04) == pytest.approx(0.5)


def test_aspect_ratio_is_current_over_current_per_square():
    assert sizing.aspect_ratio(25e-9, 100e-9) == pytest.approx(0.25)


def test_device_width_rounds_and_respects_minimum():
    assert sizing.device_width(0.0195, 20) == pytest.approx(0.39)
    assert sizing.device_width(0.166, 10, fingers=2) == pytest.approx(0.83)
    assert sizing.device_width(0.001, 10) == pytest.approx(0.15)


# interpolation on the synthetic curves

def test_interpolate_between_points():
    assert sizing.interpolate(1.5, [1, 2], [10, 20]) == pytest.approx(15)
    assert sizing.interpolate(1.5, [2, 1], [20, 10]) == pytest.approx(15)
    with pytest.raises(ValueError):
        sizing.interpolate(3, [1, 2], [10, 20])


def test_current_per_square_is_log_interpolated():
    curve = sizing.select(gmid_case(), 1)
    assert sizing.current_per_square(curve, 20) == pytest.approx(2e-7)
    assert sizing.current_per_square(curve, 17.5) == pytest.approx(math.sqrt(2e-7 * 4e-7))
    with pytest.raises(ValueError):
        sizing.current_per_square(curve, 35)


def test_curve_length_falls_back_to_longest_swept():
    rows = gmid_case()
    assert sizing.nearest_length(rows, 1) == 1
    assert sizing.nearest_length(rows, 20) == 2
    with pytest.raises(ValueError):
        sizing.nearest_length(rows, 0.5)


def test_early_voltage_by_length_and_stack():
    rows = early_case()
    assert sizing.early_voltage(sizing.select(rows, 10, 1), 15) == pytest.approx(6)
    assert sizing.early_voltage(sizing.select(rows, 20, 2), 20) == pytest.approx(10)
    with pytest.raises(ValueError):
        sizing.select(rows, 20, 1)


# inversion coefficient

def asymptotic_curve(plateau, ispec):
    rows = []
    for exponent in range(-30, 31):
        id_wl = ispec * 10 ** (exponent / 10)
        gm_id = plateau if id_wl <= ispec else plateau * math.sqrt(ispec / id_wl)
        rows.append({"id_wl_a": id_wl, "gm_id_per_v": gm_id})
    return rows


def test_specific_current_from_asymptotes():
    assert sizing.specific_current(asymptotic_curve(30, 5e-7)) == pytest.approx(5e-7)
    assert sizing.specific_current(asymptotic_curve(25, 1e-6)) == pytest.approx(1e-6)


def test_specific_current_of_ekv_curve_is_close():
    ispec, plateau = 4e-7, 30
    curve = []
    for exponent in range(-30, 31):
        ic = 10 ** (exponent / 10)
        curve.append({"id_wl_a": ic * ispec, "gm_id_per_v": plateau * 2 / (1 + math.sqrt(1 + 4 * ic))})
    assert sizing.specific_current(curve) == pytest.approx(ispec, rel=0.15)


def test_inversion_coefficient():
    assert sizing.inversion_coefficient(1e-7, 5e-7) == pytest.approx(0.2)


# bad curve files

def test_missing_curve_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.read_table(tmp_path / "gmid_nmos.csv", sizing.GMID_COLUMNS)


def test_garbled_curve_raises():
    with pytest.raises(ValueError):
        sizing.read_table(CASES / "sizing_garbled.csv", sizing.GMID_COLUMNS)


def test_wrong_columns_raise():
    with pytest.raises(ValueError):
        sizing.read_table(CASES / "sizing_gmid.csv", sizing.EARLY_COLUMNS)


def test_truncated_curve_raises(tmp_path):
    path = tmp_path / "gmid_nmos.csv"
    path.write_text("l_um,vgs_v,id_wl_a,gm_id_per_v\n1,0.1,1e-8,30\n")
    with pytest.raises(ValueError):
        sizing.read_table(path, sizing.GMID_COLUMNS)
    path.write_text("")
    with pytest.raises(ValueError):
        sizing.read_table(path, sizing.GMID_COLUMNS)


def test_main_needs_curve_files(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        sizing.main(["--curves", str(tmp_path)])
