"""Known-answer tests of the supply-current script of the column bench."""
import pytest

from spice_run import case, run_deck


def test_mean_over_the_window(tmp_path):
    # 100 uA for the first half of the window and 200 uA for the second, 1 mA outside it
    figures, log = run_deck(case("dc_load.sp"), tmp_path)
    assert figures["idd_ua"] == pytest.approx(150.0, abs=0.2), log


def test_window_past_the_run_gives_no_figure(tmp_path):
    figures, log = run_deck(case("dc_load.sp", t_to="3u"), tmp_path)
    assert "idd_ua" not in figures, log


def test_reversed_window_gives_no_figure(tmp_path):
    figures, log = run_deck(case("dc_load.sp", t_to="0.4u"), tmp_path)
    assert "idd_ua" not in figures, log


def test_unknown_supply_gives_no_figure(tmp_path):
    text = case("dc_load.sp").replace("set supply = vsup_src", "set supply = vnosuch")
    figures, log = run_deck(text, tmp_path)
    assert "idd_ua" not in figures, log
