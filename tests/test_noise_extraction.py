"""Known-answer tests of the capacitance and switch-noise scripts of the noise bench."""
import math

import pytest

from spice_run import case, run_deck

BOLTZMANN = 1.380649e-23


def kt_over_c_uv(capacitance, temp_c=27.0):
    return 1e6 * math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


@pytest.mark.parametrize("shunt,feedback", [("250f", "50f"), ("80f", "160f")])
def test_node_and_feedback_capacitance(tmp_path, shunt, feedback):
    figures, log = run_deck(case("node_caps.sp", c_shunt=shunt, c_feedback=feedback), tmp_path)
    assert figures["shunt_ff"] == pytest.approx(float(shunt[:-1]), rel=1e-3), log
    assert figures["feedback_ff"] == pytest.approx(float(feedback[:-1]), rel=1e-3), log


def test_unknown_node_gives_no_capacitance(tmp_path):
    text = case("node_caps.sp").replace("set cap_node = n\n", "set cap_node = nosuch\n")
    figures, log = run_deck(text, tmp_path)
    assert "shunt_ff" not in figures, log
    assert "feedback_ff" in figures, log


def test_sweep_gives_no_capacitance(tmp_path):
    text = case("node_caps.sp").replace("ac lin 1 100k 100k", "ac lin 3 100k 300k")
    figures, log = run_deck(text, tmp_path)
    assert "shunt_ff" not in figures, log


def test_switch_and_reference_come_out(tmp_path):
    # three 100 fF nodes add 3 kT/C, and only the one behind r1 stays; the second run sees
    # half of that node
    figures, log = run_deck(case("switch_noise.sp"), tmp_path, kit=True)
    one = kt_over_c_uv(100e-15)
    assert figures["total_uv"] == pytest.approx(math.sqrt(3) * one, rel=0.01), log
    assert figures["active_sum_uv"] == pytest.approx(one, rel=0.005), log
    assert figures["active_half_uv"] == pytest.approx(one / 2, rel=0.005), log


def test_switch_noise_follows_capacitance(tmp_path):
    figures, log = run_deck(case("switch_noise.sp", c_node="400f"), tmp_path, kit=True)
    assert figures["active_sum_uv"] == pytest.approx(kt_over_c_uv(400e-15), rel=0.005), log


@pytest.mark.parametrize("old,new", [
    ("set switches_n = ( xmsw )", "set switches_n = ( xmnosuch )"),
    ("set switches_n = ( xmsw )", "set switches_n = ( )"),
    ("set references = ( rref )", "set references = ( rnosuch )"),
    ("let n_runs = 2", "let n_runs = 3"),
    ("set noise_runs = ( $sum_plot $half_plot )", "set noise_runs = ( $sum_plot nosuchplot )"),
])
def test_garbled_lists_give_no_figure(tmp_path, old, new):
    text = case("switch_noise.sp")
    assert old in text
    figures, log = run_deck(text.replace(old, new), tmp_path, kit=True)
    assert "active_sum_uv" not in figures, log
