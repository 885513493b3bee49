"""Known-answer tests of the read-noise terms script of the noise bench."""
import math

import pytest

from spice_run import run_deck

BOLTZMANN = 1.380649e-23

# C_S = k_share*c_island = 1 pF, gain = 0.8*5 = 4, C_in = 5*50 fF
INPUTS = {
    "temp_k": 300.0,
    "c_a": 1e-12,
    "c_b": 0.25e-12,
    "c_x": 0.25e-12,
    "c_island": 1.25e-12,
    "c_f": 50e-15,
    "c_pd": 10e-15,
    "k_share": 0.8,
    "ratio_in_f": 5.0,
    "follower_gain": 0.8,
    "col_signal_v": 100e-6,
    "col_reset_v": 100e-6,
    "x_az_v": 100e-6,
    "out_amp_v": 400e-6,
}

FIGURES = ["a_clamp_uv", "b_xfer_uv", "b_ota_uv", "x_switch_uv", "x_ota_uv", "reclamp_uv",
           "ota_amp_uv", "col_line_uv", "read_noise_g4_uv", "pd_reset_noise_uv", "gain_ac"]


def run_terms(tmp_path, inputs):
    lets = "\n".join(f"let {name} = {value!r}" for name, value in inputs.items())
    echoes = "\n".join(f'  echo "{name} = $&{name}"' for name in FIGURES)
    deck = f"""noise terms check
r1 a 0 1k
v1 a 0 1
.control
op
{lets}
source $ROOT/benches/noise_terms.ctl
if terms_ok > 0
{echoes}
end
.endc
.end
"""
    return run_deck(deck, tmp_path)


def kt_over_c_uv(temp_k, capacitance):
    return 1e6 * math.sqrt(BOLTZMANN * temp_k / capacitance)


def test_known_terms(tmp_path):
    figures, log = run_terms(tmp_path, INPUTS)
    one_pf = kt_over_c_uv(300, 1e-12)
    assert one_pf == pytest.approx(64.36, abs=0.01)
    assert figures["gain_ac"] == pytest.approx(4.0, rel=1e-6), log
    assert figures["a_clamp_uv"] == pytest.approx(one_pf, rel=1e-4)
    assert figures["b_xfer_uv"] == pytest.approx(one_pf / 2, rel=1e-4)
    assert figures["b_ota_uv"] == pytest.approx(25.0, rel=1e-4)
    assert figures["x_switch_uv"] == pytest.approx(160.9, rel=1e-3)
    assert figures["x_ota_uv"] == pytest.approx(125.0, rel=1e-4)
    assert figures["reclamp_uv"] == pytest.approx(kt_over_c_uv(300, 1.25e-12) / 0.8, rel=1e-4)
    assert figures["ota_amp_uv"] == pytest.approx(100.0, rel=1e-4)
    assert figures["col_line_uv"] == pytest.approx(100.0 * math.sqrt(2), rel=1e-4)
    assert figures["pd_reset_noise_uv"] == pytest.approx(0.8 * kt_over_c_uv(300, 10e-15), rel=1e-4)


def test_total_is_quadrature_without_photodiode(tmp_path):
    figures, log = run_terms(tmp_path, INPUTS)
    parts = ["a_clamp_uv", "b_xfer_uv", "b_ota_uv", "x_switch_uv", "x_ota_uv", "reclamp_uv",
             "ota_amp_uv", "col_line_uv"]
    expected = math.sqrt(sum(figures[name] ** 2 for name in parts))
    assert figures["read_noise_g4_uv"] == pytest.approx(expected, rel=1e-5), log
    assert 280 < figures["read_noise_g4_uv"] < 290


def test_kt_terms_follow_temperature(tmp_path):
    cold, _ = run_terms(tmp_path, INPUTS)
    hot, log = run_terms(tmp_path, dict(INPUTS, temp_k=400.0))
    ratio = math.sqrt(400 / 300)
    for name in ["a_clamp_uv", "b_xfer_uv", "x_switch_uv", "reclamp_uv", "pd_reset_noise_uv"]:
        assert hot[name] == pytest.approx(cold[name] * ratio, rel=1e-5), log
    assert hot["x_ota_uv"] == pytest.approx(cold["x_ota_uv"], rel=1e-6)


@pytest.mark.parametrize("missing", ["c_x", "x_az_v", "temp_k"])
def test_missing_input_fails(tmp_path, missing):
    inputs = {name: value for name, value in INPUTS.items() if name != missing}
    figures, log = run_terms(tmp_path, inputs)
    assert "read_noise_g4_uv" not in figures, log
    assert "pd_reset_noise_uv" not in figures, log


@pytest.mark.parametrize("bad", [("c_f", -50e-15), ("k_share", 1.2), ("out_amp_v", 0.0)])
def test_unphysical_input_fails(tmp_path, bad):
    figures, log = run_terms(tmp_path, dict(INPUTS, **{bad[0]: bad[1]}))
    assert "read_noise_g4_uv" not in figures, log
