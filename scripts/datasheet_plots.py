#!/usr/bin/env python3
"""Datasheet plots from the runs of make model, the model bench at fast and the settling bench."""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NOISE_TERMS = [("a_clamp_uv", "A at clamp off"), ("b_xfer_uv", "B at XFER off"), ("b_ota_uv", "B, OTA"),
               ("x_switch_uv", "X at AZ off, switch"), ("x_ota_uv", "X at AZ off, OTA"),
               ("reclamp_uv", "re-clamp"), ("ota_amp_uv", "OTA in amplify"), ("col_line_uv", "column line")]
PHASES = ["sel", "rst", "clamp", "xfer", "ae", "az", "azf", "ampf", "valid"]


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise bench.BenchError(f"missing {path}; run make model first")
    with path.open() as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise bench.BenchError(f"{path} holds no levels")
    return [float(row[0]) for row in rows[1:]], [float(row[1]) for row in rows[1:]]


def transfer(model_dir, model_run, out):
    chain = bench.parse_figures((Path(model_run) / "chain.log").read_text())
    rows = bench.chain_rows(chain)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for gain, axis in zip((1, 4), axes):
        swings, levels = read_csv(Path(model_dir) / f"linearity_g{gain}.csv")
        axis.plot([1e3 * s for s in swings], levels, "-", label="model, 64 levels")
        points = [row for row in rows if row[0] == gain]
        axis.plot([1e3 * row[1] for row in points], [row[3] for row in points], "o",
                  label="transistors, extracted core")
        axis.set_xlabel("column swing (mV)")
        axis.set_ylabel("OUT - VAMP (V)")
        axis.set_title(f"gain {gain}", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Output against column swing, typical (make model and its model bench run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_transfer.png")
    plt.close(figure)


def settling(settling_run, out, edge=300e-9 + 56 * 50e-9, window=600e-9, limit=200e-9):
    times, levels, _ = bench.read_wrdata(Path(settling_run) / "settling_out.txt", 2)
    chosen = [(t, v) for t, v in zip(times, levels) if edge - 20e-9 <= t <= edge + window]
    if len(chosen) < 10:
        raise bench.BenchError(f"{settling_run}: no output around the re-clamp edge")
    final = bench.value_at(times, levels, edge + window - 1e-9)
    step = abs(final - bench.value_at(times, levels, edge))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=90, sharex=True)
    upper.plot([1e9 * (t - edge) for t, _ in chosen], [v for _, v in chosen])
    upper.set_ylabel("OUT (V)")
    upper.grid(True, alpha=0.3)
    lower.semilogy([1e9 * (t - edge) for t, _ in chosen], [max(abs(v - final), 1e-6) for _, v in chosen])
    lower.axhline(1e-3 * step, color="red", linewidth=0.8, label="0.1 % of the step")
    for axis in (upper, lower):
        axis.axvline(1e9 * limit, color="black", linestyle="--", linewidth=0.8)
    lower.text(1e9 * limit + 5, 1e-3 * step * 20, "200 ns limit", fontsize=7)
    lower.set_ylabel("|OUT - final| (V)")
    lower.set_xlabel("time from the re-clamp edge (ns)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7)
    figure.suptitle("Gain-4 full-scale step into 1 pF, slow, 105 C, extracted core (settling bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_settling.png")
    plt.close(figure)


def noise(fast_run, out):
    figures = bench.parse_figures((Path(fast_run) / "noise.log").read_text())
    values = [bench.one(figures, name, "noise") for name, _ in NOISE_TERMS]
    total = bench.one(figures, "read_noise_g4_uv", "noise")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    axis.barh([label for _, label in NOISE_TERMS], values)
    axis.set_xlabel("input-referred rms (uV)")
    axis.set_title(f"Read-noise terms at gain 4, fast, 105 C, extracted core: {total:.0f} uV in all\n"
                   "(estimate from .noise of each on-phase and kT/C, model bench block run)", fontsize=8)
    axis.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_noise.png")
    plt.close(figure)


def read_vcd(path, names):
    codes, changes = {}, {name: [] for name in names}
    time = 0
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "$var" and fields[4] in names and fields[2] == "1":
                codes[fields[3]] = fields[4]
            elif fields[0].startswith("#"):
                time = int(fields[0][1:])
            elif len(fields[0]) >= 2 and fields[0][0] in "01xz" and fields[0][1:] in codes:
                changes[codes[fields[0][1:]]].append((time, fields[0][0]))
    missing = [name for name in names if not changes[name]]
    if missing:
        raise bench.BenchError(f"{path} has no changes of {', '.join(missing)}")
    return changes


def timing(work, out):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    parameters = work / "timing_parameters.txt"
    values = {"share_step": 0.25, "c_island_g1_ff": 200, "c_island_g4_ff": 200, "c_f_g1_ff": 160,
              "c_f_g4_ff": 40, "c_tot_g1_ff": 400, "c_tot_g4_ff": 400, "out_step": 0.25, "offset_g1": 0,
              "offset_g4": 0, "tau_ns": 20, "slew_v_per_ns": 0.05, "noise_in_rms": 0,
              "hold_delay_ns": 0, "clamp_delay_ns": 0, "precharge_track_ns": 0, "precharge_coupling": 0}
    values.update({f"share_{n}": 0.2 * n for n in range(5)})
    values.update({f"inverse_gain_{n}": 0 for n in range(5)})
    bench.write_parameters(parameters, values)
    rows = work / "timing_rows.txt"
    rows.write_text("4 0.1 2.0\n4 0.1 2.0\n")
    image = bench.compile_model(work)
    vcd = work / "timing.vcd"
    result = subprocess.run(["vvp", "-n", str(image), f"+params={parameters}", f"+rows={rows}", f"+vcd={vcd}"],
                            capture_output=True, text=True, cwd=work)
    if result.returncode != 0 or not vcd.is_file():
        raise bench.BenchError(f"the sequencer run for the timing diagram failed:\n{result.stdout}{result.stderr}")
    changes = read_vcd(vcd, PHASES)
    start = next(t for t, v in changes["sel"] if v == "1")
    tick = 50_000
    figure, axis = plt.subplots(figsize=(8, 3.6), dpi=90)
    for row, name in enumerate(PHASES):
        level, xs, ys = "0", [], []
        for t, value in changes[name]:
            x = (t - start) / tick
            if x > 82:
                break
            if x >= -2:
                xs += [x, x]
                ys += [int(level == "1"), int(value == "1")]
            level = value
        xs = [-2] + xs + [82]
        ys = [ys[0] if ys else int(level == "1")] + ys + [int(level == "1")]
        axis.plot(xs, [len(PHASES) - row + 0.7 * y for y in ys], linewidth=1.2)
        axis.text(-3, len(PHASES) - row + 0.2, name.upper(), ha="right", va="center", fontsize=8)
    axis.set_xlim(-2, 82)
    axis.set_yticks([])
    axis.set_xticks(range(0, 81, 4))
    axis.tick_params(labelsize=7)
    axis.set_xlabel("tick of the 20 MHz bench clock from SEL on")
    axis.grid(True, axis="x", alpha=0.3)
    axis.set_title("Phase timing of one row, from the sequencer RTL in Icarus", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_timing.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-dir", default="build/model", help="work folder of make model")
    parser.add_argument("--typical", required=True, help="model bench run folder at typical")
    parser.add_argument("--fast", required=True, help="model bench run folder at fast")
    parser.add_argument("--settling", required=True, help="settling bench run folder at slow, 105 C")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    transfer(arguments.model_dir, arguments.typical, out)
    settling(arguments.settling, out)
    noise(arguments.fast, out)
    timing(Path(arguments.model_dir) / "timing", out)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
