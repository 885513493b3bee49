"""Known-answer tests of the gain and linearity scripts of the column benches."""
import pytest

from spice_run import run_deck


def vector_deck(body):
    return f"""figure script check
r1 a 0 1k
v1 a 0 1
.control
op
{body}
.endc
.end
"""


def least_squares_inl(xs, ys, full_scale, low=0.1, high=1.0):
    points = [(x, y) for x, y in zip(xs, ys) if low <= x <= high]
    n = len(points)
    x_mean = sum(x for x, _ in points) / n
    y_mean = sum(y for _, y in points) / n
    slope = (sum((x - x_mean) * (y - y_mean) for x, y in points)
             / sum((x - x_mean) ** 2 for x, _ in points))
    offset = y_mean - slope * x_mean
    return 100 * max(abs(y - offset - slope * x) for x, y in points) / full_scale


def run_gain(tmp_path, swing, out_rel, lo, hi):
    body = f"""compose swing values {' '.join(map(str, swing))}
compose out_rel values {' '.join(map(str, out_rel))}
let row_lo = {lo}
let row_hi = {hi}
source $ROOT/benches/two_level_gain.ctl
echo "gain = $&gain_two"
"""
    return run_deck(vector_deck(body), tmp_path)


def test_gain_known(tmp_path):
    figures, log = run_gain(tmp_path, [0.0, 0.05, 0.2], [0.3, 0.51, 1.11], 1, 2)
    assert figures["gain"] == pytest.approx(4.0, rel=1e-6), log


def test_gain_same_either_order(tmp_path):
    figures, log = run_gain(tmp_path, [0.0, 0.2, 0.8], [0.3, 0.21, 0.795], 2, 1)
    assert figures["gain"] == pytest.approx(0.975, rel=1e-6), log


def test_gain_sign_follows_output(tmp_path):
    figures, log = run_gain(tmp_path, [0.0, 0.2, 0.8], [0.3, 0.8, 0.2], 1, 2)
    assert figures["gain"] == pytest.approx(-1.0, rel=1e-6), log


def run_inl(tmp_path, swing, out_rel, first_row):
    body = f"""compose swing values {' '.join(map(str, swing))}
compose out_rel values {' '.join(map(str, out_rel))}
let nrows = {len(swing)}
let first_row = {first_row}
let full_scale = 1.0
let span_lo = 0.1
let span_hi = 1.0
source $ROOT/benches/inl.ctl
if inl_ok > 0
  echo "inl = $&inl_pct"
  echo "fitted = $&n_fit"
end
"""
    return run_deck(vector_deck(body), tmp_path)


# swings past both ends of the span, with the ends themselves inside it
SWINGS = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1]


def test_inl_straight_line_is_zero(tmp_path):
    ys = [0.02 + 0.98 * x for x in SWINGS]
    figures, log = run_inl(tmp_path, [9.0] + SWINGS, [5.0] + ys, 1)
    assert figures["inl"] == pytest.approx(0.0, abs=1e-6), log
    assert figures["fitted"] == 10


@pytest.mark.parametrize("bent", [0, len(SWINGS) - 1])
def test_rows_outside_the_span_are_not_fitted(tmp_path, bent):
    ys = [0.98 * x for x in SWINGS]
    ys[bent] += 0.05
    figures, log = run_inl(tmp_path, [9.0] + SWINGS, [5.0] + ys, 1)
    assert figures["inl"] == pytest.approx(0.0, abs=1e-6), log


@pytest.mark.parametrize("bent", [1, len(SWINGS) - 2])
def test_inl_bent_point_either_end(tmp_path, bent):
    ys = [0.98 * x for x in SWINGS]
    ys[bent] += 0.02
    expected = least_squares_inl(SWINGS, ys, 1.0)
    figures, log = run_inl(tmp_path, [9.0] + SWINGS, [5.0] + ys, 1)
    assert figures["inl"] == pytest.approx(expected, rel=1e-4), log
    assert 1.0 < figures["inl"] < 2.0


def test_inl_bow(tmp_path):
    ys = [x - 0.03 * x * x for x in SWINGS]
    expected = least_squares_inl(SWINGS, ys, 1.0)
    figures, log = run_inl(tmp_path, [0.0] + SWINGS, [0.0] + ys, 1)
    assert figures["inl"] == pytest.approx(expected, rel=1e-4), log


@pytest.mark.parametrize("swings", [SWINGS[2:], SWINGS[:-2], SWINGS[2:-2]])
def test_inl_without_both_ends_fails(tmp_path, swings):
    ys = [0.98 * x for x in swings]
    figures, log = run_inl(tmp_path, [0.0] + swings, [0.0] + ys, 1)
    assert "inl" not in figures, log


def test_ends_reached_only_before_first_row_fail(tmp_path):
    swings = [0.05, 1.1] + SWINGS[2:-2]
    ys = [0.98 * x for x in swings]
    figures, log = run_inl(tmp_path, swings, ys, 2)
    assert "inl" not in figures, log


def test_inl_without_data_fails(tmp_path):
    body = """let nrows = 11
let first_row = 1
let full_scale = 1.0
let span_lo = 0.1
let span_hi = 1.0
source $ROOT/benches/inl.ctl
if inl_ok > 0
  echo "inl = $&inl_pct"
end
"""
    figures, log = run_deck(vector_deck(body), tmp_path)
    assert "inl" not in figures, log
