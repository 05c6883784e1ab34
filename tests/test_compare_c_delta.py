"""c(delta) comparison tests."""

import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("compare_c_delta", ROOT / "scripts/compare_c_delta.py")
compare_c_delta = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare_c_delta)

TAU_PS = 133.3


def write_curve(folder, name, delta_ps, advance_ps):
    folder.mkdir(parents=True, exist_ok=True)
    table = np.column_stack([delta_ps, delta_ps / TAU_PS, advance_ps, np.full(len(delta_ps), np.nan),
                             advance_ps - 1.0, np.full(len(delta_ps), np.nan)])
    np.savetxt(folder / name, table, delimiter=",", fmt="%.4f",
               header=f"tau {TAU_PS} ps\ndelta_ps,delta_tau,advance_ps,next_period_advance_ps,net_advance_ps,"
                      "net_next_period_advance_ps")


def slope(delta_ps):
    return 70 * (1 + np.tanh((delta_ps + 150) / 100))


def test_points_moved_along_the_slope_agree(tmp_path):
    print("a curve sampled 1.2 ps later on its slope")
    delta = np.arange(-400, 0, 16.7)
    write_curve(tmp_path / "main", "c_delta_model_n15_w8.csv", delta, slope(delta))
    write_curve(tmp_path / "dev", "c_delta_model_n15_w8.csv", delta + 1.2, slope(delta + 1.2))
    worst, passed = compare_c_delta.compare(tmp_path / "main", tmp_path / "dev", 0.5)
    assert passed and worst < 0.2


def test_an_offset_curve_and_a_missing_one_fail(tmp_path):
    print("a curve 0.6 ps high, then a curve that was not written")
    delta = np.arange(-400, 0, 16.7)
    write_curve(tmp_path / "main", "c_delta_model_n15_w8.csv", delta, slope(delta))
    write_curve(tmp_path / "dev", "c_delta_model_n15_w8.csv", delta, slope(delta) + 0.6)
    assert not compare_c_delta.compare(tmp_path / "main", tmp_path / "dev", 0.5)[1]
    write_curve(tmp_path / "main", "c_delta_model_n8_w8.csv", delta, slope(delta))
    assert not compare_c_delta.compare(tmp_path / "main", tmp_path / "dev", 0.5)[1]
