"""Known-answer tests of the per-row reference charge script of the column bench."""
import pytest

from spice_run import case, run_deck


def test_charge_of_each_row_and_its_sign(tmp_path):
    figures, log = run_deck(case("row_charge.sp"), tmp_path)
    assert figures["q_row_fc"] == pytest.approx(-2000.0, rel=0.01), log
    assert figures["q_peak_fc"] == pytest.approx(-2000.0, rel=0.01), log
    assert figures["q_peak_row"] == 1, log


def test_peak_found_in_either_order(tmp_path):
    # the largest row last instead of in the middle
    text = case("row_charge.sp").replace("10.001u 5u 10.101u 5u", "10.001u 30u 10.101u 30u")
    figures, log = run_deck(text, tmp_path)
    assert figures["q_peak_fc"] == pytest.approx(3000.0, rel=0.01), log
    assert figures["q_peak_row"] == 2, log
    assert figures["q_row_fc"] == pytest.approx(-2000.0, rel=0.01), log


def test_row_past_the_run_gives_no_figure(tmp_path):
    text = case("row_charge.sp").replace("tran 1n 13.2u 0 2n", "tran 1n 12u 0 2n")
    figures, log = run_deck(text, tmp_path)
    assert "q_row_fc" not in figures, log


def test_unknown_source_gives_no_figure(tmp_path):
    text = case("row_charge.sp").replace("set supply = vref_src", "set supply = vnosuch")
    figures, log = run_deck(text, tmp_path)
    assert "q_row_fc" not in figures, log
