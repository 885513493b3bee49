"""Known-answer tests of the pole bandwidth script on an RC low-pass."""
import math

import pytest

from spice_run import case, run_deck


def pole(tmp_path, **values):
    return run_deck(case("rc_pole.sp", **values), tmp_path)


def test_rc_corner(tmp_path):
    figures, log = pole(tmp_path)
    corner = 1 / (2 * math.pi * 30e3 * 10e-15)
    assert figures["bw_hz"] == pytest.approx(corner, rel=0.01), log
    assert figures["noise_bw_hz"] == pytest.approx(corner * math.pi / 2, rel=0.01), log
    assert figures["dc_db"] == pytest.approx(0, abs=0.01), log


def test_doubled_capacitance_halves_the_bandwidth(tmp_path):
    figures, log = pole(tmp_path, pole_c="20f")
    assert figures["bw_hz"] == pytest.approx(1 / (2 * math.pi * 30e3 * 20e-15), rel=0.01), log


def test_pole_above_the_sweep_gives_no_figure(tmp_path):
    figures, log = pole(tmp_path, pole_c="1e-19")
    assert "bw_hz" not in figures, log
    assert "never fell 3 dB" in log


def test_pole_below_the_sweep_gives_no_figure(tmp_path):
    figures, log = pole(tmp_path, pole_c="10n")
    assert "bw_hz" not in figures, log
    assert "not flat" in log
