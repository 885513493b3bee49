"""Known-answer tests of the phase-margin script of the stability bench."""
import cmath
import math

import pytest

from spice_run import case, run_deck

BASE = {"gm1": 1e-3, "r1": 100e3, "c1": 159e-12, "gm2": 1e-3, "r2": 10e3, "c2": 1e-12,
        "rs": 1e3, "cg": 1e-12}


def loop_gain(f, p):
    """The loop of two_pole_loop.sp worked by hand: the feedback branch rs and cg loads the
    second stage, and the first stage sees the voltage on cg."""
    s = 2j * math.pi * f
    z1 = 1 / (1 / p["r1"] + s * p["c1"])
    branch = p["rs"] + 1 / (s * p["cg"])
    z2 = 1 / (1 / p["r2"] + s * p["c2"] + 1 / branch)
    return p["gm1"] * z1 * p["gm2"] * z2 / (s * p["cg"] * branch)


def expected_margin(p):
    low, high = 1e3, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, p)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop_gain(low, p))), low


def run(tmp_path, **values):
    text = case("two_pole_loop.sp", **values)
    return run_deck(text, tmp_path)


@pytest.mark.parametrize("values", [{}, {"c2": 0.2e-12, "cg": 0.3e-12}, {"gm2": 4e-3}])
def test_margin_of_hand_worked_loop(tmp_path, values):
    margin, crossover = expected_margin(dict(BASE, **values))
    figures, log = run(tmp_path, **values)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2), log
    assert figures["fc_hz"] == pytest.approx(crossover, rel=0.005), log


def test_hand_worked_margins_differ():
    # the cases above would not catch a script that always printed one number
    margins = [expected_margin(dict(BASE, **values))[0]
               for values in [{}, {"c2": 0.2e-12, "cg": 0.3e-12}, {"gm2": 4e-3}]]
    assert max(margins) - min(margins) > 10


def test_positive_feedback_gives_no_margin(tmp_path):
    figures, log = run(tmp_path, gm2=-1e-3)
    assert "pm_deg" not in figures, log


def test_loop_below_unity_gives_no_margin(tmp_path):
    figures, log = run(tmp_path, gm1=0.5e-6)
    assert "pm_deg" not in figures, log


def test_missing_current_run_gives_no_margin(tmp_path):
    text = case("two_pole_loop.sp").replace("set tian_i = $curplot", "set tian_i = nosuchplot")
    figures, log = run_deck(text, tmp_path)
    assert "pm_deg" not in figures, log
