"""Known-answer tests of the VRST gain script on synthetic column rows."""
import pytest

from spice_run import run_deck
from synthetic_rows import ROW, TICK, VAMP, column_sources, output_levels, pwl, row_starts

VRST = 2.94


def deck(out_rel, step_up=0.02, step_down=-0.02, step_v=0.02, valid_rows=None):
    """Rows every 80 ticks from 1 us: CLAMP falls at tick 30, AZ at 52, VALID at 68. VRST
    moves by step_up at tick 15 of the fourth row from the end and by step_down at its tick 72."""
    starts = row_starts(len(out_rel))
    col = [(0.0, 2.0)]
    for start in starts:
        col += [(start + 20 * TICK, 1.5), (start + 40 * TICK, 1.5),
                (start + 45 * TICK, 2.0), (start + 70 * TICK, 2.0)]
    t_up = starts[-3] + 15 * TICK
    t_down = starts[-3] + 72 * TICK
    vrst = [(0.0, VRST), (t_up, VRST), (t_up + 20e-9, VRST + step_up),
            (t_down, VRST + step_up), (t_down + 20e-9, VRST + step_up + step_down)]
    stop = starts[-1] + ROW
    sources = column_sources(starts, col, output_levels(starts, out_rel), valid_rows)
    return f"""synthetic column rows with VRST steps
{sources}
vvamp vamp 0 {VAMP}
vvrst vrst 0 PWL({pwl(vrst)})
.control
tran 1n {stop:.5e} 0 5n
let nrows = {len(out_rel)}
let t_first = 0.5u
let t_up = {t_up:.5e}
let t_down = {t_down:.5e}
let t_down_end = {t_down + 20e-9:.5e}
let step_v = {step_v}
source $ROOT/benches/column_rows.ctl
source $ROOT/benches/vrst_gain.ctl
.endc
.end
"""


# rows: dark, mid-scale, dark stepped, mid-scale stepped, dark
# The dark row reads 10 mV and 90 mV for +20 mV, the mid-scale row 0.5 V and 0.481 V for -20 mV.
ROWS = [0.012, 0.5, 0.090, 0.481, 0.010]


def test_known_gains(tmp_path):
    figures, log = run_deck(deck(ROWS), tmp_path)
    assert figures["vrst_gain_g4"] == pytest.approx(4.0, abs=0.01), log
    assert figures["vrst_gain_g1"] == pytest.approx(0.95, abs=0.01), log
    assert figures["dark_ref_mv"] == pytest.approx(10.0, abs=0.05), log
    assert figures["mid_ref_v"] == pytest.approx(0.5, abs=0.001), log


def test_gains_use_the_last_four_rows(tmp_path):
    # a flush row in front moves the rows by one
    figures, log = run_deck(deck([0.9] + ROWS), tmp_path)
    assert figures["vrst_gain_g4"] == pytest.approx(4.0, abs=0.01), log
    assert figures["vrst_gain_g1"] == pytest.approx(0.95, abs=0.01), log


def test_output_against_the_step_gives_a_negative_gain(tmp_path):
    figures, log = run_deck(deck([0.012, 0.481, 0.010, 0.5, 0.090]), tmp_path)
    assert figures["vrst_gain_g4"] == pytest.approx(-4.0, abs=0.01), log
    assert figures["vrst_gain_g1"] == pytest.approx(-0.95, abs=0.01), log


def test_gain_divides_by_the_step_that_reached_vrst(tmp_path):
    figures, log = run_deck(deck(ROWS, step_up=0.0201, step_down=-0.0199),
                            tmp_path)
    assert figures["vrst_gain_g4"] == pytest.approx(0.080 / 0.0201, abs=0.005), log
    assert figures["vrst_gain_g1"] == pytest.approx(0.019 / 0.0199, abs=0.005), log


@pytest.mark.parametrize("up, down", [(0.0, 0.0), (0.01, -0.01), (0.02, 0.0), (-0.02, 0.02)])
def test_step_that_did_not_arrive_gives_no_figure(tmp_path, up, down):
    figures, log = run_deck(deck(ROWS, step_up=up, step_down=down), tmp_path)
    assert "vrst_gain_g4" not in figures, log
    assert "vrst_gain_g1" not in figures, log
    assert "did not step" in log


def test_missing_row_gives_no_figure(tmp_path):
    figures, log = run_deck(deck(ROWS, valid_rows=[0, 1, 2, 3]), tmp_path)
    assert "vrst_gain_g4" not in figures, log
    assert "edge is missing" in log
