"""The column plot reads wrdata output and refuses anything else."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/plot_column.py"


def run(tmp_path, text):
    waves = tmp_path / "waves.txt"
    waves.write_text(text)
    png = tmp_path / "out.png"
    result = subprocess.run([sys.executable, str(SCRIPT), str(waves), str(png)],
                            capture_output=True, text=True, timeout=120)
    return result, png


def test_plots_three_vectors(tmp_path):
    rows = "".join(f"{t}e-6 {1 + t / 40} {t}e-6 {1.1 + t / 80} {t}e-6 0\n" for t in range(40))
    result, png = run(tmp_path, rows)
    assert result.returncode == 0, result.stderr
    assert png.stat().st_size > 1000


def test_garbled_input_fails(tmp_path):
    result, png = run(tmp_path, "0 1 2\n")
    assert result.returncode != 0
    assert not png.exists()


def test_empty_input_fails(tmp_path):
    result, png = run(tmp_path, "")
    assert result.returncode != 0
