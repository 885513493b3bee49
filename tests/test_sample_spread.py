"""Known-answer tests of the sample spread script on a small tree of run logs."""
import shutil
import subprocess
import sys

import pytest

from spice_run import CASES, ROOT

SCRIPT = ROOT / "benches/sample_spread.py"
FIGURES = ["dark_drift_signed_mv", "col_reset_v"]
LOW = "typical_temp_105.0_vrst_drop_0.34"
HIGH = "typical_temp_105.0_vrst_drop_0.38"


def spread(folders, samples=4, figures=FIGURES, out=None):
    command = [sys.executable, str(SCRIPT), *map(str, folders), "--figures", *figures,
               "--samples", str(samples)]
    if out:
        command += ["--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    rows = {}
    for line in result.stdout.splitlines()[2:]:
        point, figure, mean, sigma, least, greatest = (cell.strip() for cell in line.split("|"))
        rows[point, figure] = (float(mean), float(sigma), float(least), float(greatest))
    return result, rows


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "drift"
    shutil.copytree(CASES / "sample_spread/drift", folder)
    return folder


def test_mean_and_sigma_of_each_point(tmp_path):
    out = tmp_path / "spread.md"
    result, rows = spread([CASES / "sample_spread/drift"], out=out)
    assert result.returncode == 0, result.stderr
    # 1, 2, 3, 4 mV; the nominal run's 100 mV is no sample
    assert rows[LOW, "dark_drift_signed_mv"] == pytest.approx((2.5, 1.291, 1, 4), abs=1e-3)
    assert rows[LOW, "col_reset_v"] == pytest.approx((1.93, 0.02582, 1.9, 1.96), abs=1e-5)
    assert out.read_text() == result.stdout


def test_sigma_is_of_the_signed_figure():
    # -2, +2, -2, +2 mV: an absolute value would give a sigma of 0
    result, rows = spread([CASES / "sample_spread/drift"])
    assert result.returncode == 0, result.stderr
    assert rows[HIGH, "dark_drift_signed_mv"] == pytest.approx((0, 2.3094, -2, 2), abs=1e-4)
    assert rows[HIGH, "col_reset_v"][1] == pytest.approx(0, abs=1e-9)


def test_points_from_two_folders_stay_apart(tmp_path, runs):
    other = tmp_path / "other"
    other.mkdir()
    for run in runs.glob(f"{HIGH}_sample_*"):
        run.rename(other / run.name)
    for order in ([runs, other], [other, runs]):
        result, rows = spread(order)
        assert result.returncode == 0, result.stderr
        assert rows[LOW, "dark_drift_signed_mv"][0] == pytest.approx(2.5)
        assert rows[HIGH, "dark_drift_signed_mv"][0] == pytest.approx(0)


def test_missing_sample_fails(runs):
    shutil.rmtree(runs / f"{LOW}_sample_3")
    result, _ = spread([runs])
    assert result.returncode != 0
    assert "expected 1 to 4" in result.stderr


def test_fewer_samples_than_asked_fails():
    result, _ = spread([CASES / "sample_spread/drift"], samples=40)
    assert result.returncode != 0


def test_missing_log_fails(runs):
    (runs / f"{HIGH}_sample_2/run.log").unlink()
    result, _ = spread([runs])
    assert result.returncode != 0
    assert "no run.log" in result.stderr


def test_missing_figure_fails(runs):
    result, _ = spread([runs], figures=["dark_drift_signed_mv", "pd_kick_mv"])
    assert result.returncode != 0
    assert "pd_kick_mv printed 0 times" in result.stderr


@pytest.mark.parametrize("garbled", ["nan", "1.2.3", "", "inf"])
def test_garbled_value_fails(runs, garbled):
    log = runs / f"{LOW}_sample_1/run.log"
    log.write_text(log.read_text().replace("dark_drift_signed_mv = 1", f"dark_drift_signed_mv = {garbled}"))
    result, _ = spread([runs])
    assert result.returncode != 0


def test_figure_printed_twice_fails(runs):
    log = runs / f"{LOW}_sample_1/run.log"
    log.write_text(log.read_text() + "dark_drift_signed_mv = 7\n")
    result, _ = spread([runs])
    assert result.returncode != 0


def test_folder_without_samples_fails(tmp_path):
    empty = tmp_path / "drift"
    empty.mkdir()
    result, _ = spread([empty])
    assert result.returncode != 0
    result, _ = spread([tmp_path / "absent"])
    assert result.returncode != 0
