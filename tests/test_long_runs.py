import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import long_runs  # noqa: E402
import model_bench as bench  # noqa: E402


def test_inl_of_one_bent_level():
    # y = x with the middle level 30 mV high: the fit takes a third, 20 mV is left, 2 % of 1 V
    inl, slope = long_runs.fit_inl([0.0, 0.5, 1.0], [0.0, 0.53, 1.0])
    assert inl == pytest.approx(2.0)
    assert slope == pytest.approx(1.0)
    inl, slope = long_runs.fit_inl([1.0, 0.5, 0.0], [4.0, 2.03, 0.0], full_scale=1.0)
    assert inl == pytest.approx(2.0)
    assert slope == pytest.approx(4.0)


def test_inl_needs_levels():
    with pytest.raises(bench.BenchError):
        long_runs.fit_inl([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(bench.BenchError):
        long_runs.fit_inl([0.5, 0.5, 0.5], [0.1, 0.2, 0.3])


def test_column_fpn_known_spread():
    fpn, temporal = long_runs.column_fpn([[0.0, 0.0], [0.002, 0.002]])
    assert fpn == pytest.approx(0.001)
    assert temporal == pytest.approx(0.0)
    fpn, temporal = long_runs.column_fpn([[0.001, -0.001], [0.001, -0.001]])
    assert fpn == pytest.approx(0.0)
    assert temporal == pytest.approx(0.001)
    with pytest.raises(bench.BenchError):
        long_runs.column_fpn([[0.0, 0.0]])


def test_fpn_sigma_from_values(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      'fpn_dark_g4,"typical, sigma of 40 samples",0.85,mV,schematic\n')
    assert long_runs.fpn_sigma(values) == (pytest.approx(0.00085), 40)
    values.write_text("row,where,value,unit,netlist\n"
                      'fpn_dark_g4,"fast, sigma of 12 samples",0.81,mV,schematic\n')
    with pytest.raises(bench.BenchError, match="not a typical sigma"):
        long_runs.fpn_sigma(values)
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(bench.BenchError, match="no fpn_dark_g4"):
        long_runs.fpn_sigma(values)
    with pytest.raises(bench.BenchError, match="missing"):
        long_runs.fpn_sigma(tmp_path / "none.csv")
