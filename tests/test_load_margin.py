"""Known-answer tests of the load margin script of the column bench."""
import pytest

from spice_run import case, run_deck


def test_known_edge_and_margin(tmp_path):
    figures, log = run_deck(case("load_sweep.sp"), tmp_path)
    assert figures["load_edge_v"] == pytest.approx(0.496, abs=0.001), log
    assert figures["load_margin_mv"] == pytest.approx(104.0, abs=1.0), log


def test_margin_row_is_the_one_named(tmp_path):
    # rows 0 and 2 reset to 1.9 and 1.75 V and would give 404 and 254 mV
    figures, log = run_deck(case("load_sweep.sp", margin_row=2), tmp_path)
    assert figures["load_margin_mv"] == pytest.approx(254.0, abs=1.0), log


def test_swing_past_the_edge_is_negative(tmp_path):
    # the sink is full down to 0.8 V, 1 % low at 0.793 V, while the swing ends at 0.6 V
    figures, log = run_deck(case("load_sweep.sp", v_zero=0.1, v_full=0.8), tmp_path)
    assert figures["load_margin_mv"] == pytest.approx(-193.0, abs=1.0), log


def test_sink_that_never_falls_gives_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", v_zero=-1.0, v_full=-0.5), tmp_path)
    assert "load_margin_mv" not in figures, log
    assert "never fell" in log


def test_line_not_held_gives_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", t_hold_to="3u"), tmp_path)
    assert "load_margin_mv" not in figures, log


def test_no_current_gives_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", i_top=0), tmp_path)
    assert "load_margin_mv" not in figures, log


def test_missing_rows_give_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", rows_ok=0), tmp_path)
    assert "load_margin_mv" not in figures, log


def test_unknown_probe_gives_no_figure(tmp_path):
    text = case("load_sweep.sp").replace("set probe = vline_probe", "set probe = vnosuch")
    figures, log = run_deck(text, tmp_path)
    assert "load_margin_mv" not in figures, log
