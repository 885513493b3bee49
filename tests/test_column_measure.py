"""Known-answer tests of the row measurement and readout error scripts."""
import pytest

from spice_run import run_deck
from synthetic_rows import ROW, TICK, VAMP, column_sources, output_levels, row_starts

def synthetic_deck(col_signal, col_reset, out_rel, gains, kinds, drop_valid_row=None,
                   reference=True, glitch=0.0, settled_ns=None):
    """Rows start every 80 ticks from 1 us. CLAMP falls at tick 30, AZ at tick 52,
    VALID falls at tick 68. COL and OUT hold the given levels around those instants.

    glitch steps COL as the clamp edge begins, 1 ns before its half-supply crossing.
    settled_ns puts COL 0.1 V above the signal level until that long before the edge."""
    starts = row_starts(len(gains))
    col = [(0.0, 2.0)]
    for start, signal, reset in zip(starts, col_signal, col_reset):
        edge = start + 30 * TICK
        if settled_ns is None:
            col += [(start + 20 * TICK, signal)]
        else:
            settled = edge - settled_ns * 1e-9
            col += [(start + 20 * TICK, signal + 0.1), (settled - 0.2e-9, signal + 0.1),
                    (settled, signal)]
        col += [(edge, signal), (edge + 0.5e-9, signal + glitch), (start + 40 * TICK, signal + glitch),
                (start + 45 * TICK, reset), (start + 70 * TICK, reset)]
    valid_rows = [n for n in range(len(starts)) if n != drop_valid_row]
    sources = column_sources(starts, col, output_levels(starts, out_rel), valid_rows)
    stop = starts[-1] + ROW
    gain_list = " ".join(str(g) for g in gains)
    kind_list = " ".join(str(k) for k in kinds)
    return f"""synthetic column rows
{sources}
{f"vvamp vamp 0 {VAMP}" if reference else ""}
.control
tran 1n {stop:.4e} 0 5n
let nrows = {len(gains)}
let t_first = 0.5u
compose gains values {gain_list}
compose kinds values {kind_list}
let full_scale = 1.0
source $ROOT/benches/column_rows.ctl
source $ROOT/benches/readout_error.ctl
if rows_ok > 0
  let k = 0
  while k < nrows
    let row_swing = swing[k]
    echo "swing_row$&k = $&row_swing"
    let k = k + 1
  end
end
.endc
.end
"""


def test_known_errors(tmp_path):
    figures, log = run_deck(synthetic_deck(
        col_signal=[1.9, 1.0, 0.0], col_reset=[2.0, 1.8, 1.3],
        out_rel=[0.41, 0.78, 0.95], gains=[4, 1, 1], kinds=[1, 1, 2]), tmp_path)
    assert figures["error_pct_row0"] == pytest.approx(1.0, abs=0.05), log
    assert figures["error_pct_row1"] == pytest.approx(2.0, abs=0.05), log
    assert figures["error_pct_row2"] == pytest.approx(5.0, abs=0.05), log
    assert figures["readout_error_pct"] == pytest.approx(5.0, abs=0.05), log


def test_worst_in_either_order(tmp_path):
    first, log = run_deck(synthetic_deck(
        col_signal=[1.9, 1.9], col_reset=[2.0, 2.0], out_rel=[0.46, 0.42],
        gains=[4, 4], kinds=[1, 1]), tmp_path)
    assert first["readout_error_pct"] == pytest.approx(6.0, abs=0.05), log
    second, log = run_deck(synthetic_deck(
        col_signal=[1.9, 1.9], col_reset=[2.0, 2.0], out_rel=[0.42, 0.46],
        gains=[4, 4], kinds=[1, 1]), tmp_path)
    assert second["readout_error_pct"] == pytest.approx(6.0, abs=0.05), log


def test_swing_sign(tmp_path):
    # a reset level above the signal level is a positive swing; taken the other
    # way round the error would be 80 %
    figures, log = run_deck(synthetic_deck(
        col_signal=[1.0], col_reset=[2.0], out_rel=[1.0], gains=[1], kinds=[1]), tmp_path)
    assert figures["readout_error_pct"] == pytest.approx(0.0, abs=0.05), log


def test_signal_read_ahead_of_the_clamp_glitch(tmp_path):
    # 50 mV of clamp injection from the start of the edge would read as a 5 % error at
    # gain 1 if the level were taken at the half-supply crossing
    figures, log = run_deck(synthetic_deck(
        col_signal=[1.0], col_reset=[2.0], out_rel=[1.0], gains=[1], kinds=[1],
        glitch=0.05), tmp_path)
    assert figures["swing_row0"] == pytest.approx(1.0, abs=1e-4), log
    assert figures["readout_error_pct"] == pytest.approx(0.0, abs=0.05), log


def test_signal_read_close_to_the_clamp_edge(tmp_path):
    # the line reaches its level 20 ns before the edge; a read 25 ns or more ahead of the
    # edge would find it 0.1 V higher
    figures, log = run_deck(synthetic_deck(
        col_signal=[1.0], col_reset=[2.0], out_rel=[1.0], gains=[1], kinds=[1],
        settled_ns=20), tmp_path)
    assert figures["swing_row0"] == pytest.approx(1.0, abs=1e-4), log


def test_over_range_above_full_scale_counts_nothing(tmp_path):
    figures, log = run_deck(synthetic_deck(
        col_signal=[0.0], col_reset=[1.3], out_rel=[2.1], gains=[4], kinds=[2]), tmp_path)
    assert figures["readout_error_pct"] == pytest.approx(0.0, abs=0.05), log


def test_unjudged_row_is_left_out(tmp_path):
    figures, log = run_deck(synthetic_deck(
        col_signal=[1.0, 1.9], col_reset=[2.0, 2.0], out_rel=[0.0, 0.4],
        gains=[4, 4], kinds=[0, 1]), tmp_path)
    assert figures["readout_error_pct"] == pytest.approx(0.0, abs=0.05), log


def test_missing_edge_gives_no_figure(tmp_path):
    figures, log = run_deck(synthetic_deck(
        col_signal=[1.9, 1.9], col_reset=[2.0, 2.0], out_rel=[0.4, 0.4],
        gains=[4, 4], kinds=[1, 1], drop_valid_row=1), tmp_path)
    assert "readout_error_pct" not in figures, log
    assert "edge is missing" in log


def test_unreadable_level_gives_no_figure(tmp_path):
    # without the VAMP line the output level of no row can be read
    figures, log = run_deck(synthetic_deck(
        col_signal=[1.9, 1.9], col_reset=[2.0, 2.0], out_rel=[0.4, 0.4],
        gains=[4, 4], kinds=[1, 1], reference=False), tmp_path)
    assert "readout_error_pct" not in figures, log
    assert "level could not be read" in log
