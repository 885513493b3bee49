"""Known-answer tests of the settling script: an RC step settles to 0.1 % in tau ln 1000."""
import math

import pytest

from spice_run import case, run_deck


def run(tmp_path, **values):
    return run_deck(case("rc_step.sp", **values), tmp_path)


def tau_ln_1000_ns(resistance, capacitance):
    return resistance * capacitance * math.log(1000) * 1e9


@pytest.mark.parametrize("start,end", [(1, 2), (2, 1)])
def test_rc_step_either_direction(tmp_path, start, end):
    figures, log = run(tmp_path, v_start=start, v_end=end)
    assert figures["settle_ns"] == pytest.approx(tau_ln_1000_ns(10e3, 2e-12), abs=0.3), log
    assert figures["step_v"] == pytest.approx(end - start, abs=1e-4), log


def test_shorter_time_constant(tmp_path):
    figures, log = run(tmp_path, tau_c="1p")
    assert figures["settle_ns"] == pytest.approx(tau_ln_1000_ns(10e3, 1e-12), abs=0.3), log


def test_time_counts_from_the_clamp_edge(tmp_path):
    # the output starts moving 20 ns after the clamp closes, and those 20 ns count
    figures, log = run(tmp_path, t_edge="320n")
    assert figures["settle_ns"] == pytest.approx(20 + tau_ln_1000_ns(10e3, 2e-12), abs=0.3), log


def test_no_clamp_edge_in_window_gives_no_figure(tmp_path):
    figures, log = run(tmp_path, t_clamp="1.4u")
    assert "settle_ns" not in figures, log


def test_window_past_the_run_gives_no_figure(tmp_path):
    figures, log = run(tmp_path, t_to="1.6u")
    assert "settle_ns" not in figures, log


def test_no_step_gives_no_figure(tmp_path):
    figures, log = run(tmp_path, v_end="1.001")
    assert "settle_ns" not in figures, log
