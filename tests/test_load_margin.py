"""Known-answer tests of the load margin script of the column bench."""
import re

import pytest

from spice_run import ROOT, case, run_deck


def test_known_edge_and_margin(tmp_path):
    figures, log = run_deck(case("load_sweep.sp"), tmp_path)
    assert figures["load_edge_v"] == pytest.approx(0.5, abs=0.002), log
    assert figures["load_margin_mv"] == pytest.approx(100.0, abs=1.0), log


def test_doubled_vdsat_moves_the_edge_up(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", v_sat=0.2), tmp_path)
    assert figures["load_edge_v"] == pytest.approx(0.6, abs=0.002), log
    assert figures["load_margin_mv"] == pytest.approx(0.0, abs=1.0), log


def test_swing_past_the_edge_is_negative(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", v_sink=0.45, v_sat=0.2), tmp_path)
    assert figures["load_margin_mv"] == pytest.approx(-50.0, abs=1.0), log


def test_margin_row_is_the_one_named(tmp_path):
    # rows 0 and 2 reset to 1.9 and 1.75 V and give 400 and 250 mV
    figures, log = run_deck(case("load_sweep.sp", margin_row=2), tmp_path)
    assert figures["load_margin_mv"] == pytest.approx(250.0, abs=1.0), log
    figures, log = run_deck(case("load_sweep.sp", margin_row=0), tmp_path)
    assert figures["load_margin_mv"] == pytest.approx(400.0, abs=1.0), log


def test_half_swing_raises_the_bottom(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", full_swing=0.5), tmp_path)
    assert figures["load_margin_mv"] == pytest.approx(600.0, abs=1.0), log


def test_cascode_that_never_leaves_saturation_gives_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", v_sink=-0.5), tmp_path)
    assert "load_margin_mv" not in figures, log
    assert "never left saturation" in log


def test_cascode_out_of_saturation_at_the_top_gives_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", v_sink=1.5), tmp_path)
    assert "load_margin_mv" not in figures, log
    assert "not saturated" in log


def test_bottom_below_the_sweep_gives_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", full_swing=1.7), tmp_path)
    assert "load_margin_mv" not in figures, log
    assert "did not reach" in log


def test_missing_rows_give_no_figure(tmp_path):
    figures, log = run_deck(case("load_sweep.sp", rows_ok=0), tmp_path)
    assert "load_margin_mv" not in figures, log


def test_unknown_vdsat_vector_gives_no_figure(tmp_path):
    text = case("load_sweep.sp").replace("set cascode_vdsat = v(cascode_vdsat)",
                                         "set cascode_vdsat = v(nosuch)")
    figures, log = run_deck(text, tmp_path)
    assert "load_margin_mv" not in figures, log


def test_sense_copy_matches_the_cascode_unit():
    schematic = (ROOT / "xschem/jelcol_load.sch").read_text()
    bench = (ROOT / "benches/column.sp").read_text()
    unit = re.search(r"\{name=MC\[1:0\] l=(\S+) w=(\S+) ", schematic)
    copy = re.search(r"^xsense .* sg13_hv_nmos w=(\S+) l=(\S+) ", bench, re.MULTILINE)
    assert unit and copy
    assert (copy.group(1), copy.group(2)) == (unit.group(2), unit.group(1))
