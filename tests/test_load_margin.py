"""Known-answer tests of the load margin and floor gap script of the column bench."""
import re

import pytest

from spice_run import ROOT, case, run_deck

ROWS = "compose col_rst values 1.7 1.9 1.85 1.3 1.25"
SWINGS = "compose swing values 0.5 1.0 0.2 0.1 0.05"
OUTS = "compose out_rel values 0.5 0.8 0.8 1.0 1.0"


def test_known_edge_and_margin(tmp_path):
    figures, log = run_deck(case("load_sweep.sp"), tmp_path)
    assert figures["load_gain_g1"] == pytest.approx(0.8, abs=1e-6), log
    assert figures["load_bottom_v"] == pytest.approx(0.62, abs=1e-6), log
    assert figures["load_edge_v"] == pytest.approx(0.5, abs=0.002), log
    assert figures["load_margin_mv"] == pytest.approx(120.0, abs=1.0), log


def test_gain_is_out_over_swing(tmp_path):
    # out and swing swapped give a gain of 1.25, a swing of 0.8 V and 570 mV
    text = case("load_sweep.sp").replace(SWINGS, "compose swing values 0.5 0.8 0.2 0.1 0.05")
    text = text.replace(OUTS, "compose out_rel values 0.5 1.0 0.8 1.0 1.0")
    figures, log = run_deck(text, tmp_path)
    assert figures["load_gain_g1"] == pytest.approx(1.25, abs=1e-6), log
    assert figures["load_margin_mv"] == pytest.approx(570.0, abs=1.0), log


def test_three_sigma_below_the_reset_level(tmp_path):
    # 20 mV of sigma takes 30 mV more off the bottom
    figures, log = run_deck(case("load_sweep.sp", reset_sigma=0.02), tmp_path)
    assert figures["load_margin_mv"] == pytest.approx(90.0, abs=1.0), log
    assert figures["floor_gap_mv"] == pytest.approx(340.0, abs=1.0), log


def test_doubled_vdsat_moves_the_edge_up(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", v_sat=0.2), tmp_path)
    assert figures["load_edge_v"] == pytest.approx(0.6, abs=0.002), log
    assert figures["load_margin_mv"] == pytest.approx(20.0, abs=1.0), log


def test_swing_past_the_edge_is_negative(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", v_sink=0.45, v_sat=0.2), tmp_path)
    assert figures["load_margin_mv"] == pytest.approx(-30.0, abs=1.0), log


def test_margin_row_is_the_one_named(tmp_path):
    # row 0 has a gain of 1 from 1.7 V and gives 170 mV
    figures, log = run_deck(case("load_sweep.sp", margin_row=0), tmp_path)
    assert figures["load_margin_mv"] == pytest.approx(170.0, abs=1.0), log
    figures, log = run_deck(case("load_sweep.sp", margin_row=1), tmp_path)
    assert figures["load_margin_mv"] == pytest.approx(120.0, abs=1.0), log


def test_half_scale_raises_the_bottom(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", full_scale=0.5), tmp_path)
    assert figures["load_margin_mv"] == pytest.approx(745.0, abs=1.0), log


def test_gain_4_row_gives_no_margin(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", margin_row=2), tmp_path)
    assert "load_margin_mv" not in figures, log
    assert "not an in-range gain-1 row" in log


def test_over_range_row_gives_no_margin(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", margin_row=3), tmp_path)
    assert "load_margin_mv" not in figures, log


def test_row_without_swing_gives_no_margin(tmp_path):
    text = case("load_sweep.sp").replace(SWINGS, "compose swing values 0.5 0 0.2 0.1 0.05")
    figures, log = run_deck(text, tmp_path)
    assert "load_margin_mv" not in figures, log
    assert "has no swing" in log


def test_cascode_that_never_leaves_saturation_gives_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", v_sink=-0.5), tmp_path)
    assert "load_margin_mv" not in figures, log
    assert "never left saturation" in log


def test_cascode_out_of_saturation_at_the_top_gives_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", v_sink=1.5), tmp_path)
    assert "load_margin_mv" not in figures, log
    assert "not saturated" in log


def test_bottom_below_the_sweep_gives_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", full_scale=1.7), tmp_path)
    assert "load_margin_mv" not in figures, log
    assert "did not reach" in log


def test_missing_rows_give_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", rows_ok=0), tmp_path)
    assert "load_margin_mv" not in figures, log
    assert "floor_gap_mv" not in figures, log


def test_unknown_vdsat_vector_gives_no_figure(tmp_path):
    text = case("load_sweep.sp").replace("set cascode_vdsat = v(cascode_vdsat)",
                                         "set cascode_vdsat = v(nosuch)")
    figures, log = run_deck(text, tmp_path)
    assert "load_margin_mv" not in figures, log


@pytest.mark.parametrize("line", ["", "let reset_sigma = 0", "let reset_sigma = -0.01"])
def test_missing_or_garbled_spread_gives_no_figure(tmp_path, line):
    text = case("load_sweep.sp").replace("let reset_sigma = 0.01", line)
    figures, log = run_deck(text, tmp_path)
    assert "load_margin_mv" not in figures, log
    assert "floor_gap_mv" not in figures, log
    assert "no reset level spread" in log


def test_known_floor_gap(tmp_path):
    figures, log = run_deck(case("load_sweep.sp"), tmp_path)
    assert figures["floor_v"] == pytest.approx(1.3, abs=1e-6), log
    assert figures["floor_gap_mv"] == pytest.approx(370.0, abs=1.0), log


@pytest.mark.parametrize("rows, order", [
    ("compose col_rst values 1.7 1.9 1.85 1.3 1.25", "compose floor_rows values 3 4"),
    ("compose col_rst values 1.7 1.9 1.85 1.25 1.3", "compose floor_rows values 3 4"),
    ("compose col_rst values 1.7 1.9 1.85 1.3 1.25", "compose floor_rows values 4 3"),
    ("compose col_rst values 1.9 1.7 1.85 1.25 1.3", "compose floor_rows values 4 3"),
])
def test_floor_gap_takes_the_highest_floor_and_lowest_reset(tmp_path, rows, order):
    text = case("load_sweep.sp").replace(ROWS, rows)
    text = text.replace("compose floor_rows values 3 4", order)
    figures, log = run_deck(text, tmp_path)
    assert figures["floor_v"] == pytest.approx(1.3, abs=1e-6), log
    assert figures["floor_gap_mv"] == pytest.approx(370.0, abs=1.0), log


@pytest.mark.parametrize("order, reason", [
    ("compose floor_rows values 3 1", "not an over-range row"),
    ("compose floor_rows values 3 7", "no row 7"),
    ("compose floor_rows values 3", "no row -1"),
])
def test_wrong_floor_rows_give_no_gap(tmp_path, order, reason):
    text = case("load_sweep.sp").replace("compose floor_rows values 3 4", order)
    figures, log = run_deck(text, tmp_path)
    assert "floor_gap_mv" not in figures, log
    assert reason in log


def test_sense_copy_matches_the_cascode_unit():
    schematic = (ROOT / "xschem/jelcol_load.sch").read_text()
    bench = (ROOT / "benches/column.sp").read_text()
    unit = re.search(r"\{name=MC\[1:0\] l=(\S+) w=(\S+) ", schematic)
    copy = re.search(r"^xsense .* sg13_hv_nmos w=(\S+) l=(\S+) ", bench, re.MULTILINE)
    assert unit and copy
    assert (copy.group(1), copy.group(2)) == (unit.group(2), unit.group(1))
