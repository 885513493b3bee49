#!/usr/bin/env python3
"""jelcol records too long for CI, run on the real-number model: 64-level linearity and a 256-column FPN image."""

import argparse
import csv
import math
import random
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402

LEVELS = 64
READS = 16
COLUMNS = 256
IMAGE_ROWS = 32
FULL_SCALE = 1.0
VAMP = 1.1
COL_RESET = 1.95
SPANS = {1: (0.1, 1.0), 4: (0.025, 0.25)}


def fit_inl(swings, outputs, full_scale=FULL_SCALE):
    """Largest deviation from the least-squares line, % of full scale, with the line's slope."""
    if len(swings) != len(outputs) or len(swings) < 3:
        raise bench.BenchError("a linearity fit needs three or more levels")
    x_mean = statistics.fmean(swings)
    y_mean = statistics.fmean(outputs)
    spread = sum((x - x_mean) ** 2 for x in swings)
    if spread <= 0:
        raise bench.BenchError("every level has the same swing")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(swings, outputs)) / spread
    offset = y_mean - slope * x_mean
    worst = max(abs(y - (offset + slope * x)) for x, y in zip(swings, outputs))
    return 100 * worst / full_scale, slope


def column_fpn(image):
    """Column FPN (rms of column means about their mean) and temporal noise (mean rms within a column)."""
    if len(image) < 2 or any(len(column) < 2 for column in image):
        raise bench.BenchError("an FPN image needs two or more columns of two or more rows")
    means = [statistics.fmean(column) for column in image]
    fpn = statistics.pstdev(means)
    temporal = statistics.fmean(statistics.pstdev(column) for column in image)
    return fpn, temporal


def fpn_sigma(values_csv):
    """Sigma of the dark output over the fpn bench's mismatch samples at typical, in V."""
    path = Path(values_csv)
    if not path.is_file():
        raise bench.BenchError(f"missing {path}; run the fpn bench first")
    with path.open() as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == "fpn_dark_g4":
                where = row.get("where", "")
                match = re.search(r"sigma of (\d+) samples", where)
                if not where.startswith("typical") or not match:
                    raise bench.BenchError(f"fpn_dark_g4 in {path} is not a typical sigma: {where}")
                if row.get("unit") != "mV":
                    raise bench.BenchError(f"fpn_dark_g4 in {path} is not in mV")
                return float(row["value"]) * 1e-3, int(match.group(1))
    raise bench.BenchError(f"no fpn_dark_g4 row in {path}")


def linearity(image, parameters, work, seed):
    results = {}
    for gain, (low, high) in SPANS.items():
        swings = [low + (high - low) * n / (LEVELS - 1) for n in range(LEVELS)]
        rows = work / f"linearity_g{gain}_rows.txt"
        rows.write_text("".join(f"{gain} {swing:.9f} {COL_RESET}\n" for _ in range(READS) for swing in swings))
        outputs = bench.run_model(image, parameters, rows, work, seed=seed)
        levels = [statistics.fmean(outputs[(read * LEVELS + level, 0)][2] for read in range(READS)) - VAMP
                  for level in range(LEVELS)]
        inl, slope = fit_inl(swings, levels)
        results[gain] = {"swings": swings, "outputs": levels, "inl_pct": inl, "gain": slope}
        (work / f"linearity_g{gain}.csv").write_text(
            "swing_v,out_over_vamp_v\n" + "".join(f"{x:.9f},{y:.9f}\n" for x, y in zip(swings, levels)))
    return results


def fpn_image(parameters, sigma, work, seed):
    draw = random.Random(seed)
    offsets = [draw.gauss(0.0, sigma) for _ in range(COLUMNS)]
    offset_path = work / "fpn_offsets.txt"
    offset_path.write_text("".join(f"{offset:.9f}\n" for offset in offsets))
    rows = work / "fpn_rows.txt"
    rows.write_text("".join(f"4 0 {COL_RESET}\n" for _ in range(IMAGE_ROWS)))
    image = bench.compile_model(work, columns=COLUMNS)
    outputs = bench.run_model(image, parameters, rows, work, offsets_path=offset_path, seed=seed, minutes=60)
    columns = [[outputs[(row, column)][2] - VAMP for row in range(IMAGE_ROWS)] for column in range(COLUMNS)]
    fpn, temporal = column_fpn(columns)
    return {"columns": columns, "fpn": fpn, "temporal": temporal, "drawn": statistics.pstdev(offsets)}


def plot(results, image_result, out_dir, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for gain, axis in zip((1, 4), axes):
        result = results[gain]
        swings = result["swings"]
        slope = result["gain"]
        x_mean = statistics.fmean(swings)
        y_mean = statistics.fmean(result["outputs"])
        deviation = [100 * (y - (y_mean + slope * (x - x_mean))) / FULL_SCALE for x, y in zip(swings, result["outputs"])]
        axis.plot([1e3 * swing for swing in swings], deviation, ".-", markersize=3)
        axis.set_xlabel("column swing (mV)")
        axis.set_ylabel("deviation from fit (% FS)")
        axis.set_title(f"gain {gain}: INL {result['inl_pct']:.3f} %", fontsize=9)
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"64-level linearity, each level the mean of {READS} reads with read noise, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out_dir / "model_linearity.png")
    plt.close(figure)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    columns = image_result["columns"]
    picture = [[1e3 * columns[column][row] for column in range(len(columns))] for row in range(len(columns[0]))]
    shown = left.imshow(picture, aspect="auto", cmap="gray", interpolation="nearest")
    left.set_xlabel("column")
    left.set_ylabel("row")
    left.set_title("dark output over VAMP, gain 4 (mV)", fontsize=9)
    figure.colorbar(shown, ax=left)
    means = [1e3 * statistics.fmean(column) for column in columns]
    right.hist(means, bins=32)
    right.set_xlabel("column mean (mV)")
    right.set_ylabel("columns")
    right.set_title(f"column FPN {1e3 * image_result['fpn']:.3f} mV rms", fontsize=9)
    figure.suptitle(f"256-column dark image, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out_dir / "model_fpn_image.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="model_parameters.txt of a model bench run")
    parser.add_argument("--fpn-values", required=True, help="spec/values.csv of an fpn run at typical")
    parser.add_argument("--work", default="build/model")
    parser.add_argument("--plots", default="doc")
    parser.add_argument("--label", default="model, typical")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    parameters = Path(arguments.parameters).resolve()
    if not parameters.is_file():
        raise bench.BenchError(f"missing {parameters}; run the model bench first")
    sigma, samples = fpn_sigma(arguments.fpn_values)

    image = bench.compile_model(work)
    results = linearity(image, parameters, work, arguments.seed)
    image_result = fpn_image(parameters, sigma, work, arguments.seed)
    plot(results, image_result, Path(arguments.plots), arguments.label)

    lines = [
        f"inl_g1_pct = {results[1]['inl_pct']:.4f}",
        f"inl_g4_pct = {results[4]['inl_pct']:.4f}",
        f"model_gain_g1 = {results[1]['gain']:.5f}",
        f"model_gain_g4 = {results[4]['gain']:.5f}",
        f"fpn_sigma_from_bench_mv = {1e3 * sigma:.4f}",
        f"fpn_bench_samples = {samples}",
        f"fpn_columns_drawn_mv = {1e3 * image_result['drawn']:.4f}",
        f"fpn_image_mv = {1e3 * image_result['fpn']:.4f}",
        f"temporal_noise_out_mv = {1e3 * image_result['temporal']:.4f}",
    ]
    (work / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except bench.BenchError as error:
        print(f"long_runs: {error}", file=sys.stderr)
        sys.exit(1)
