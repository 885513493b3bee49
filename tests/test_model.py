import json
import math
import os
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ideal_parameters(**changes):
    # k = 0.8, C_in = 200 fF, C_f = 160 and 40 fF, infinite OTA gain: gains of exactly 1 and 4
    parameters = {
        "share_step": 0.25, "c_island_g1_ff": 200.0, "c_island_g4_ff": 200.0,
        "c_f_g1_ff": 160.0, "c_f_g4_ff": 40.0, "c_tot_g1_ff": 400.0, "c_tot_g4_ff": 400.0,
        "out_step": 0.25, "offset_g1": 0.0, "offset_g4": 0.0, "tau_ns": 20.0,
        "slew_v_per_ns": 0.06, "noise_in_rms": 0.0, "hold_delay_ns": 0.0, "clamp_delay_ns": 0.0,
        "precharge_track_ns": 0.0, "precharge_coupling": 0.0,
    }
    for n in range(5):
        parameters[f"share_{n}"] = 0.2 * n
        parameters[f"inverse_gain_{n}"] = 0.0
    parameters.update(changes)
    return parameters


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return bench.compile_model(tmp_path_factory.mktemp("model"))


def run(image, tmp_path, rows, seed=1, light_end=None, **changes):
    parameters = tmp_path / "parameters.txt"
    bench.write_parameters(parameters, ideal_parameters(**changes))
    row_file = tmp_path / "rows.txt"
    row_file.write_text("".join(f"{gain} {swing} 2.0\n" for gain, swing in rows))
    outputs = bench.run_model(image, parameters, row_file, tmp_path, seed=seed, light_end=light_end)
    return [outputs[(row, 0)][2] - 1.1 for row in range(len(rows))]


def test_ideal_gains(image, tmp_path):
    rise = run(image, tmp_path, [(1, 0.2), (1, 0.8), (4, 0.05), (4, 0.2)])
    assert rise == pytest.approx([0.2, 0.8, 0.2, 0.8], abs=1e-6)


def test_gain_pin_picks_its_feedback(image, tmp_path):
    # unequal feedback capacitors in both orders, so a swapped gain pin shows
    rise = run(image, tmp_path, [(1, 0.4), (4, 0.1)], c_f_g1_ff=100.0, c_f_g4_ff=50.0)
    assert rise == pytest.approx([0.64, 0.32], abs=1e-6)
    rise = run(image, tmp_path, [(1, 0.4), (4, 0.1)], c_f_g1_ff=50.0, c_f_g4_ff=100.0)
    assert rise == pytest.approx([1.28, 0.16], abs=1e-6)


def test_finite_gain_and_offset(image, tmp_path):
    # rise v solves 40 v + 400 (0.001 v) = 200 * 0.16, so v = 32 / 40.4
    rise = run(image, tmp_path, [(4, 0.2)], inverse_gain_0=0.001, inverse_gain_1=0.001,
               inverse_gain_2=0.001, inverse_gain_3=0.001, inverse_gain_4=0.001, offset_g4=0.01)
    assert rise[0] == pytest.approx(0.01 + 32 / 40.4, abs=1e-6)


def test_share_table_is_interpolated(image, tmp_path):
    # island rise 0.1 V at 0.25 V swing, then steeper: 0.125 V swing gives half of 0.1 V
    rise = run(image, tmp_path, [(1, 0.125), (1, 0.375)], share_1=0.1, share_2=0.3)
    assert rise == pytest.approx([0.0625, 0.25], abs=1e-6)


def test_slew_limit(image, tmp_path):
    # 0.8 V target at 0.5 V/us slews for the 600 ns from the re-clamp to the read
    rise = run(image, tmp_path, [(1, 0.8)], slew_v_per_ns=0.0005, tau_ns=1.0)
    assert rise[0] == pytest.approx(0.3, abs=0.01)


def test_settling_time_constant(image, tmp_path):
    # 600 ns of settling with tau = 200 ns leaves exp(-3) of the step
    rise = run(image, tmp_path, [(1, 0.8)], tau_ns=200.0, slew_v_per_ns=1.0)
    assert rise[0] == pytest.approx(0.8 * (1 - math.exp(-3)), abs=0.01)


def test_noise_rms_and_seed(image, tmp_path):
    rows = [(4, 0.0)] * 256
    first = run(image, tmp_path, rows, seed=3, noise_in_rms=0.001)
    again = run(image, tmp_path, rows, seed=3, noise_in_rms=0.001)
    other = run(image, tmp_path, rows, seed=4, noise_in_rms=0.001)
    assert first == again
    assert first != other
    assert 0.0035 < statistics.pstdev(first) < 0.0045


def test_missing_parameter_fails(image, tmp_path):
    parameters = tmp_path / "parameters.txt"
    bench.write_parameters(parameters, ideal_parameters())
    text = "".join(line for line in parameters.read_text().splitlines(True) if not line.startswith("c_f_g4_ff"))
    parameters.write_text(text)
    rows = tmp_path / "rows.txt"
    rows.write_text("4 0.1 2.0\n")
    with pytest.raises(bench.BenchError, match="c_f_g4_ff missing"):
        bench.run_model(image, parameters, rows, tmp_path)


def test_missing_or_garbled_files_fail(image, tmp_path):
    rows = tmp_path / "rows.txt"
    rows.write_text("4 0.1 2.0\n")
    with pytest.raises(bench.BenchError, match="cannot open parameter file"):
        bench.run_model(image, tmp_path / "none.txt", rows, tmp_path)
    parameters = tmp_path / "parameters.txt"
    bench.write_parameters(parameters, ideal_parameters())
    parameters.write_text(parameters.read_text() + "tau_ns twenty\n")
    with pytest.raises(bench.BenchError):
        bench.run_model(image, parameters, rows, tmp_path)
    bench.write_parameters(parameters, ideal_parameters())
    rows.write_text("2 0.1 2.0\n")
    with pytest.raises(bench.BenchError, match="neither 1 nor 4"):
        bench.run_model(image, parameters, rows, tmp_path)


def test_offsets_per_column(tmp_path):
    image = bench.compile_model(tmp_path, columns=3)
    parameters = tmp_path / "parameters.txt"
    bench.write_parameters(parameters, ideal_parameters())
    rows = tmp_path / "rows.txt"
    rows.write_text("4 0.1 2.0\n")
    offsets = tmp_path / "offsets.txt"
    offsets.write_text("0.003\n-0.002\n0.0\n")
    outputs = bench.run_model(image, parameters, rows, tmp_path, offsets_path=offsets)
    assert [outputs[(0, column)][2] - 1.1 for column in range(3)] == pytest.approx([0.403, 0.398, 0.4], abs=1e-6)
    offsets.write_text("0.003\n-0.002\n")
    with pytest.raises(bench.BenchError, match="2 offsets"):
        bench.run_model(image, parameters, rows, tmp_path, offsets_path=offsets)


# measures of the bench

def slew_then_exponential(slew, tau, step, start=100e-9, end=700e-9):
    times, values = [], []
    linear_time = (step - slew * tau) / slew
    t = 0.0
    while t <= end + 1e-12:
        elapsed = (t - start) * 1e9
        if elapsed <= 0:
            level = 1.0
        elif elapsed < linear_time:
            level = 1.0 + slew * elapsed
        else:
            level = 1.0 + step - slew * tau * math.exp(-(elapsed - linear_time) / tau)
        times.append(t)
        values.append(level)
        t += 0.1e-9
    return times, values


def test_step_response_known_answer():
    times, values = slew_then_exponential(0.05, 20.0, 2.0)
    slew, tau = bench.step_response(times, values, 100e-9, 690e-9)
    assert slew == pytest.approx(0.05, rel=0.02)
    assert tau == pytest.approx(20.0, rel=0.02)


def test_step_response_falling_and_too_small():
    times, values = slew_then_exponential(0.05, 10.0, 1.0)
    falling = [2.0 - value for value in values]
    slew, tau = bench.step_response(times, falling, 100e-9, 690e-9)
    assert slew == pytest.approx(0.05, rel=0.02)
    assert tau == pytest.approx(10.0, rel=0.02)
    flat = [1.0 + 0.01 * (value - 1.0) for value in values]
    with pytest.raises(bench.BenchError, match="too small"):
        bench.step_response(times, flat, 100e-9, 690e-9)


def test_wrdata_garbled_or_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_wrdata(tmp_path / "none.dat", 3)
    path = tmp_path / "steps.dat"
    path.write_text(" time v(out) v(clamp) v(vamp)\n" + " 0 1 2 3\n" * 20 + " 0 1 2\n")
    with pytest.raises(bench.BenchError, match="fields"):
        bench.read_wrdata(path, 3)


def test_two_level_gain_in_both_orders():
    rows = [(1, 0.2, 2.0, 0.21), (1, 0.8, 2.0, 0.81), (4, 0.05, 2.0, 0.2), (4, 0.2, 2.0, 0.79)]
    assert bench.two_level_gain(rows, 1) == pytest.approx(1.0)
    assert bench.two_level_gain(rows, 4) == pytest.approx(0.59 / 0.15)
    assert bench.two_level_gain([rows[1], rows[0]], 1) == pytest.approx(1.0)
    with pytest.raises(bench.BenchError):
        bench.two_level_gain(rows[:1], 1)


def test_gain_error_both_ways():
    assert bench.gain_error_pct(1.01, 1.0) == pytest.approx(1.0)
    assert bench.gain_error_pct(0.99, 1.0) == pytest.approx(1.0)
    assert bench.gain_error_pct(3.96, 4.0) == pytest.approx(1.0)


def test_chain_rows_from_printed_levels():
    figures = bench.parse_figures((CASES / "model_chain.log").read_text())
    rows = bench.chain_rows(figures)
    assert [row[0] for row in rows] == [1, 1, 4, 4]
    assert rows[0][1] == pytest.approx(2.0 - 1.8)
    assert rows[3][3] == pytest.approx(1.9 - 1.1)
    assert bench.two_level_gain(rows, 4) == pytest.approx(0.6 / 0.15)
    figures["o_out"].pop()
    with pytest.raises(bench.BenchError, match="uneven"):
        bench.chain_rows(figures)


def test_figures_garbled_and_tables():
    assert bench.parse_figures("a = 1\nb = 2e-3\nnoise\n") == {"a": [1.0], "b": [0.002]}
    with pytest.raises(bench.BenchError):
        bench.parse_figures("a = 1.2.3\n")
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.share_table({f"share_{n}": [0.2 * n if n != 3 else 0.1] for n in range(5)})
    with pytest.raises(bench.BenchError, match="out of range"):
        bench.inverse_gain_table({f"inverse_gain_{n}": [0.0004 if n else -0.0004] for n in range(5)})


def test_model_output_garbled_or_short():
    good = "row 0 column 0 gain 4 swing 0.1 out 1.5\nrow 1 column 0 gain 4 swing 0.1 out 1.5\nmodel_rows = 2\n"
    assert len(bench.parse_model_output(good)) == 2
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.parse_model_output(good.replace("model_rows = 2\n", ""))
    with pytest.raises(bench.BenchError, match="rows"):
        bench.parse_model_output(good.replace("model_rows = 2", "model_rows = 3"))
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.parse_model_output(good + "row 2 column x\n")


def test_flatten_expands_drops_and_fails(tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text("r1 a b 1k\n.include jelcol_core.spice\n")
    outer = tmp_path / "outer.sp"
    outer.write_text(f"* title\n.include {inner}\nv1 a 0 $ROOT\n")
    text = bench.flatten(outer, {"jelcol_core.spice"})
    assert "r1 a b 1k" in text and f"v1 a 0 {bench.ROOT}" in text
    assert ".include jelcol_core.spice" not in text
    outer.write_text(f"* title\n.include {tmp_path / 'none.inc'}\n")
    with pytest.raises(bench.BenchError, match="missing"):
        bench.flatten(outer, set())


def test_line_flat_at_the_hold_instant(image, tmp_path):
    # The light ends at tick 20, so a hold 10 ns either side of the clamp edge reads the row's
    # own swing. On the old ramp to tick 32 either hold would have been 3.9 mV off.
    for delay in (-10.0, 10.0):
        rise = run(image, tmp_path, [(1, 0.8)], hold_delay_ns=delay)
        assert rise[0] == pytest.approx(0.8, abs=2e-5)
    rise = run(image, tmp_path, [(1, 0.8)], hold_delay_ns=20.0, clamp_delay_ns=20.0)
    assert rise[0] == pytest.approx(0.8, abs=2e-5)


def test_aperture_from_two_rows():
    share = [0.0, 0.197256, 0.394339, 0.591141, 0.787913]
    figures = {"clamp_delay_ns": [1.7], "ramp_v_per_ns": [0.00050083], "island_still": [1.392654],
               "island_ramp": [1.393589], "col_still": [1.15], "col_at_logic": [1.149416]}
    result = bench.aperture_parameters(figures, share)
    assert result["clamp_delay_ns"] == pytest.approx(1.7)
    assert result["hold_delay_ns"] == pytest.approx(-1.204, abs=0.01)
    figures["island_still"], figures["island_ramp"] = [1.393589], [1.392654]
    assert bench.aperture_parameters(figures, share)["hold_delay_ns"] == pytest.approx(3.538, abs=0.01)
    del figures["ramp_v_per_ns"]
    with pytest.raises(bench.BenchError, match="ramp_v_per_ns"):
        bench.aperture_parameters(figures, share)


def test_precharge_shift_follows_the_light(image, tmp_path):
    # With the light on to tick 28, the line falls 0.8 V over 39 ticks, 4 of them after XFER
    # opens at tick 24, and 1 % of that fall stays on the island; the slope term adds
    # 0.8 / 1950 V/ns times 5 ns. The island reaches the output through C_in / C_f = 1.25.
    # A dark row goes first, so the lit row is exposed as every later row is.
    slope = 0.8 / 1950
    expected = 0.8 - 1.25 * (0.01 * 0.8 * 4 / 39 + slope * 5.0)
    rise = run(image, tmp_path, [(1, 0.0), (1, 0.8)], light_end=28,
               precharge_coupling=0.01, precharge_track_ns=5.0)
    assert rise[0] == pytest.approx(0.0, abs=1e-9)
    assert rise[1] == pytest.approx(expected, abs=3e-5)
    # with the light ending at tick 20, as in the gain bench, B floats on a flat line
    rise = run(image, tmp_path, [(1, 0.0), (1, 0.8)], precharge_coupling=0.01, precharge_track_ns=5.0)
    assert rise[1] == pytest.approx(0.8, abs=3e-5)


def test_first_row_exposed_from_the_release(image, tmp_path):
    # The sequencer holds RST to tick 10 of the first row after reset, so with the light to
    # tick 28 that row falls 0.8 V in 18 ticks and keeps 4 of them after XFER opens, while a
    # later row falls over 39 ticks and keeps 4.
    first = 0.8 - 1.25 * (0.01 * 0.8 * 4 / 18 + 0.8 / 900 * 5.0)
    later = 0.8 - 1.25 * (0.01 * 0.8 * 4 / 39 + 0.8 / 1950 * 5.0)
    rise = run(image, tmp_path, [(1, 0.8), (1, 0.8)], light_end=28,
               precharge_coupling=0.01, precharge_track_ns=5.0)
    assert rise[0] == pytest.approx(first, abs=3e-5)
    assert rise[1] == pytest.approx(later, abs=3e-5)


def test_precharge_from_three_rows():
    figures = {"island_still": [0.9999729], "island_step": [0.9979887], "island_ramp": [0.9988412],
               "col_slope_v_per_ns": [-0.0008], "col_at_open": [1.349176], "col_still": [1.15]}
    result = bench.precharge_parameters(figures)
    assert result["precharge_coupling"] == pytest.approx(0.0039684, rel=1e-3)
    assert result["precharge_track_ns"] == pytest.approx(0.427, abs=0.01)
    figures["col_slope_v_per_ns"] = [0.0008]
    with pytest.raises(bench.BenchError, match="does not fall"):
        bench.precharge_parameters(figures)


def test_capacitances_of_the_array_or_fail():
    figures = {"c_island_g1_ff": [213.3], "c_f_g1_ff": [168.2], "c_tot_g1_ff": [462.9],
               "c_island_g4_ff": [216.6], "c_f_g4_ff": [42.3], "c_tot_g4_ff": [355.6]}
    assert bench.capacitances(figures)["c_f_g4_ff"] == pytest.approx(42.3)
    # F forced on a node that does not exist: nothing couples to X from it
    empty = dict(figures, c_f_g4_ff=[0.001])
    with pytest.raises(bench.BenchError, match="gain 4"):
        bench.capacitances(empty)
    swapped = dict(figures, c_f_g1_ff=[42.3], c_f_g4_ff=[168.2])
    with pytest.raises(bench.BenchError):
        bench.capacitances(swapped)
    del figures["c_tot_g1_ff"]
    with pytest.raises(bench.BenchError, match="c_tot_g1_ff"):
        bench.capacitances(figures)


# block runs side by side, with a stand-in for ngspice

STANDIN = """#!{python}
import json
import os
import sys
import time
from pathlib import Path

config = json.loads(Path(os.environ["MODEL_STANDIN"]).read_text())
deck = Path(sys.argv[-1])
block = config["titles"][deck.read_text().splitlines()[0][2:]]
with open(config["events"], "a") as events:
    events.write(f"start {{deck.stem}}\\n")
time.sleep(config["delays"].get(block, 0.0))
if block == config["fail"]:
    sys.exit(1)
if block == "steps":
    Path("steps.dat").write_text(Path(config["steps"]).read_text())
print(config["outputs"][block])
with open(config["events"], "a") as events:
    events.write(f"end {{deck.stem}}\\n")
"""

BLOCK_TITLES = {"jelcol island rise": "share", "jelcol core capacitances": "caps", "jelcol OTA gain": "open_loop",
                "jelcol core steps": "steps", "jelcol clamp aperture": "aperture", "jelcol B precharge": "precharge",
                "jelcol read noise": "noise", "jelcol chain gain": "chain"}
SHARE = [0.0, 0.197256, 0.394339, 0.591141, 0.787913]
STANDIN_FIGURES = {
    "share": {f"share_{n}": value for n, value in enumerate(SHARE)},
    "caps": {"c_island_g1_ff": 213.3, "c_f_g1_ff": 168.2, "c_tot_g1_ff": 462.9,
             "c_island_g4_ff": 216.6, "c_f_g4_ff": 42.3, "c_tot_g4_ff": 355.6},
    "open_loop": {f"inverse_gain_{n}": 0.001 * (n + 1) for n in range(5)},
    "aperture": {"clamp_delay_ns": 1.7, "ramp_v_per_ns": 0.00050083, "island_still": 1.392654,
                 "island_ramp": 1.393589, "col_still": 1.15, "col_at_logic": 1.149416},
    "precharge": {"island_still": 0.9999729, "island_step": 0.9979887, "island_ramp": 0.9988412,
                  "col_slope_v_per_ns": -0.0008, "col_at_open": 1.349176, "col_still": 1.15},
    "noise": {"temp_c": 27.0, "read_noise_g4_uv": 420.0},
    "steps": {},
}
# The chain is submitted first and ends last, and steps ends before noise, so the runs finish
# in another order than the one they are read in.
STANDIN_DELAYS = {"chain": 1.5, "noise": 0.8, "steps": 0.3}


def steps_waveform(path, slew=0.01, tau=20.0, step=0.5):
    # offsets of 3 mV at gain 1 and -2 mV at gain 4, then a step at row 3's clamp edge (13.6 us)
    lines = [" time v(out) v(clamp) v(vamp)"]
    for n in range(1360):
        lines.append(f" {n * 10e-9:.10e} {1.103 if n < 720 else 1.098:.10e} 0 1.1")
    times, values = slew_then_exponential(slew, tau, step, start=0.0, end=800e-9)
    for instant, value in zip(times, values):
        lines.append(f" {13.6e-6 + instant:.10e} {0.098 + value:.10e} 0 1.1")
    path.write_text("\n".join(lines) + "\n")


def standin_outputs():
    outputs = {block: "\n".join(f"{name} = {value!r}" for name, value in figures.items())
               for block, figures in STANDIN_FIGURES.items()}
    outputs["chain"] = (CASES / "model_chain.log").read_text()
    return outputs


@pytest.fixture
def standin(tmp_path, monkeypatch):
    """Bench environment with ngspice replaced; returns the work folder, the config and its events."""
    subprocess.run(["make", "rtl"], cwd=ROOT, check=True, capture_output=True, text=True, timeout=300)
    tools = tmp_path / "bin"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text(STANDIN.format(python=sys.executable))
    ngspice.chmod(0o755)
    steps_waveform(tmp_path / "steps_case.dat")

    config = {"titles": BLOCK_TITLES, "delays": STANDIN_DELAYS, "fail": None, "outputs": standin_outputs(),
              "steps": str(tmp_path / "steps_case.dat"), "events": str(tmp_path / "events.txt")}
    config_path = tmp_path / "standin.json"
    config_path.write_text(json.dumps(config))

    header = tmp_path / "header.spice"
    header.write_text("* typical\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt jelcol_core a b\nr1 a b 1k\n.ends\n")
    work = tmp_path / "work"
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("MODEL_STANDIN", str(config_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_SEED", "1")

    def configure(**changes):
        config.update(changes)
        config_path.write_text(json.dumps(config))

    return work, configure, tmp_path / "events.txt"


def read_events(path):
    return [line.split() for line in path.read_text().splitlines()]


def test_block_runs_land_under_their_names(standin, capsys, monkeypatch):
    work, _, events = standin
    submitted = []
    submit = bench.Runs.submit

    def record(runs, deck_text, name):
        submitted.append(name)
        return submit(runs, deck_text, name)

    monkeypatch.setattr(bench.Runs, "submit", record)
    bench.main()

    parameters = {name: float(value) for name, value in
                  (line.split(" = ") for line in (work / "model_parameters.txt").read_text().splitlines())}
    for n in range(5):
        assert parameters[f"share_{n}"] == pytest.approx(SHARE[n])
        assert parameters[f"inverse_gain_{n}"] == pytest.approx(0.001 * (n + 1))
    assert parameters["c_f_g1_ff"] == pytest.approx(168.2)
    assert parameters["c_f_g4_ff"] == pytest.approx(42.3)
    assert parameters["c_tot_g4_ff"] == pytest.approx(355.6)
    assert parameters["offset_g1"] == pytest.approx(0.003, abs=1e-9)
    assert parameters["offset_g4"] == pytest.approx(-0.002, abs=1e-9)
    assert parameters["slew_v_per_ns"] == pytest.approx(0.01, rel=0.02)
    assert parameters["tau_ns"] == pytest.approx(20.0, rel=0.02)
    assert parameters["clamp_delay_ns"] == pytest.approx(1.7)
    assert parameters["hold_delay_ns"] == pytest.approx(-1.204, abs=0.01)
    assert parameters["precharge_coupling"] == pytest.approx(0.0039684, rel=1e-3)
    assert parameters["noise_in_rms"] == pytest.approx(420e-6)
    printed = bench.parse_figures(capsys.readouterr().out)
    assert printed["chain_gain_g1"] == [pytest.approx(1.0)]
    assert printed["chain_gain_g4"] == [pytest.approx(4.0)]

    # three at once, chain submitted first and ended last
    order = read_events(events)
    running, peak = 0, 0
    for kind, _ in order:
        running += 1 if kind == "start" else -1
        peak = max(peak, running)
    assert peak == bench.WORKERS == 3
    # The stand-ins log their own start, so two started together may log in either order.
    ends = [name for kind, name in order if kind == "end"]
    assert submitted[0] == "chain" and ends[-1] == "chain"
    assert ends.index("steps") < ends.index("share") and ends.index("share") < ends.index("noise")
    assert sorted(ends) == sorted(BLOCK_TITLES.values())


@pytest.mark.parametrize("block", ["chain", "noise", "steps", "share", "caps", "open_loop", "aperture", "precharge"])
def test_a_failed_block_fails_the_bench(standin, block):
    work, configure, _ = standin
    configure(fail=block)
    with pytest.raises(bench.BenchError, match=re.escape(f"{block}: ngspice exited with 1, see {work / block}.log")):
        bench.main()


def test_first_failure_stops_the_other_runs(standin):
    _, configure, events = standin
    configure(fail="share", delays=dict(STANDIN_DELAYS, chain=5.0))
    start = time.monotonic()
    with pytest.raises(bench.BenchError, match="^share: ngspice exited with 1"):
        bench.main()
    assert time.monotonic() - start < 4.0
    assert ["end", "chain"] not in read_events(events)


def test_error_line_and_missing_figure_fail_the_bench(standin):
    _, configure, _ = standin
    outputs = standin_outputs()
    configure(outputs=dict(outputs, noise="Error: no such vector onoise_total"))
    with pytest.raises(bench.BenchError, match="^noise: Error: no such vector onoise_total"):
        bench.main()
    configure(outputs=dict(outputs, caps=outputs["caps"].replace("c_f_g4_ff", "c_f_g2_ff")))
    with pytest.raises(bench.BenchError, match="caps printed no c_f_g4_ff"):
        bench.main()
