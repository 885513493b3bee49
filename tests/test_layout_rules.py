import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import layout_rules  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
LAYER = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2), (CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def n_active(x, y, width=1.0):
    return [(ACTIV, x, y, x + width, y + 1)]


def rules(path):
    findings, _ = layout_rules.check(path)
    return sorted(finding.rule for finding in findings)


# latch-up tie distance

@pytest.mark.parametrize("gap, failed", [(19.9, []), (20.1, ["LU.b"])])
def test_tie_distance_along_an_axis(tmp_path, gap, failed):
    # the far edge of the N+ area lies gap um beyond the tie
    case = write(tmp_path / "case.gds", tie(0, 0) + n_active(gap, 0))
    assert rules(case) == failed


@pytest.mark.parametrize("gap, failed", [(14.0, []), (14.3, ["LU.b"])])
def test_tie_distance_on_the_diagonal(tmp_path, gap, failed):
    # from the tie's corner to the far corner: 14.0 * sqrt(2) = 19.8 um, 14.3 * sqrt(2) = 20.2 um
    case = write(tmp_path / "case.gds", tie(0, 0) + n_active(gap, gap, 1.0))
    assert rules(case) == failed


def test_far_part_of_a_long_active_fails(tmp_path):
    case = write(tmp_path / "case.gds", tie(0, 0) + n_active(5, 0, width=30))
    assert rules(case) == ["LU.b"]


@pytest.mark.parametrize("order", [0, 1])
def test_one_far_active_among_near_ones(tmp_path, order):
    areas = [n_active(5, 0), n_active(30, 0, 2.0)]
    case = write(tmp_path / "case.gds", tie(0, 0) + areas[order] + areas[1 - order])
    findings, _ = layout_rules.check(case)
    assert [finding.rule for finding in findings] == ["LU.b"]
    assert findings[0].places == ["(31.000, 0.500)"]


def test_active_in_a_well_needs_no_tie(tmp_path):
    case = write(tmp_path / "case.gds", tie(0, 0) + n_active(40, 0) + [(NWELL, 38, -2, 45, 3)])
    assert rules(case) == []


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2)] + n_active(5, 0)
    assert rules(write(tmp_path / "case.gds", shapes)) == ["LU.b"]


def test_tie_inside_a_well_is_no_tie(tmp_path):
    shapes = tie(0, 0) + [(NWELL, -1, -1, 2, 2)] + n_active(5, 0)
    assert rules(write(tmp_path / "case.gds", shapes)) == ["LU.b"]


# wide-metal spacing: a wide line, a narrow one beside it at a given space and run

def pair(layer, width, run, space):
    return [(LAYER[layer], 0, 0, width, run), (LAYER[layer], width + space, 0, width + space + 0.3, run)]


@pytest.mark.parametrize("width, run, space, failed", [
    (0.35, 2.0, 0.22, []),
    (0.35, 2.0, 0.21, ["M1.e"]),
    (0.30, 2.0, 0.19, []),          # not wider than 0.3 um
    (0.35, 1.0, 0.19, []),          # run not above 1 um
    (0.35, 1.1, 0.19, ["M1.e"]),
    (10.5, 10.5, 0.60, []),
    (10.5, 10.5, 0.55, ["M1.f"]),
    (10.5, 9.5, 0.55, []),          # run not above 10 um
])
def test_metal1(tmp_path, width, run, space, failed):
    assert rules(write(tmp_path / "case.gds", pair("Metal1", width, run, space))) == failed


@pytest.mark.parametrize("layer, name", [("Metal2", "M2"), ("Metal5", "M5")])
@pytest.mark.parametrize("width, run, space, failed", [
    (0.40, 2.0, 0.24, []),
    (0.40, 2.0, 0.23, [".e"]),
    (0.39, 2.0, 0.21, []),          # not wider than 0.39 um
    (10.5, 12.0, 0.60, []),
    (10.5, 12.0, 0.59, [".f"]),
])
def test_lower_metals(tmp_path, layer, name, width, run, space, failed):
    expected = [name + suffix for suffix in failed]
    assert rules(write(tmp_path / "case.gds", pair(layer, width, run, space))) == expected


@pytest.mark.parametrize("width, run, space, failed", [
    (5.5, 55.0, 5.0, []),
    (5.5, 55.0, 4.9, ["TM2.bR"]),
    (5.5, 49.0, 4.0, []),           # run not above 50 um
    (5.0, 55.0, 4.0, []),           # not wider than 5 um
])
def test_top_metal2(tmp_path, width, run, space, failed):
    assert rules(write(tmp_path / "case.gds", pair("TopMetal2", width, run, space))) == failed


@pytest.mark.parametrize("order", [0, 1])
def test_one_close_pair_among_clear_ones(tmp_path, order):
    pairs = [pair("Metal2", 0.5, 3.0, 0.3), [(box[0], box[1] + 10, box[2], box[3] + 10, box[4]) for box in pair("Metal2", 0.5, 3.0, 0.2)]]
    case = write(tmp_path / "case.gds", pairs[order] + pairs[1 - order])
    findings, _ = layout_rules.check(case)
    assert [finding.rule for finding in findings] == ["M2.e"]
    assert findings[0].places[0].startswith("(10.")


# inputs

def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "layout_rules.py"), *map(str, args)], capture_output=True, text=True)


def test_clean_case_exits_zero(tmp_path):
    result = run(write(tmp_path / "case.gds", tie(0, 0) + n_active(5, 0)))
    assert result.returncode == 0
    assert "clean" in result.stdout


def test_violation_exits_one(tmp_path):
    result = run(write(tmp_path / "case.gds", pair("Metal1", 0.35, 2.0, 0.2)))
    assert result.returncode == 1
    assert "FAIL M1.e" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_file_fails(tmp_path):
    good = write(tmp_path / "good.gds", tie(0, 0) + n_active(5, 0)).read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good[:len(good) // 2] + bytes(range(256)))
    assert run(garbled).returncode == 2


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("case")
    layout.write(str(tmp_path / "empty.gds"))
    assert run(tmp_path / "empty.gds").returncode == 2
