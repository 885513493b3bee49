#!/usr/bin/env python3
"""Mean and sigma of bench figures over the mismatch samples of signoff sim runs."""
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r"^(?P<point>.+)_sample_(?P<index>\d+)$")


class SpreadError(Exception):
    pass


def figure_values(log, names):
    """The figures a run echoed, each printed exactly once as 'name = number'."""
    text = log.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SpreadError(f"{log}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise SpreadError(f"{log}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise SpreadError(f"{log}: {name} = {found[0]}")
        values[name] = value
    return values


def collect(bench_folders, names):
    """Values of each figure for each point (corner and parameters), over its samples."""
    points = {}
    for folder in map(Path, bench_folders):
        if not folder.is_dir():
            raise SpreadError(f"{folder}: no such folder")
        for run in sorted(folder.iterdir()):
            match = SAMPLE.match(run.name)
            if not match:
                continue
            log = run / "run.log"
            if not log.is_file():
                raise SpreadError(f"{run}: no run.log")
            samples = points.setdefault(match["point"], {})
            samples[int(match["index"])] = figure_values(log, names)
    if not points:
        raise SpreadError(f"no sample runs in {', '.join(map(str, bench_folders))}")
    return points


def summarise(points, names, samples):
    rows = []
    for point in sorted(points):
        found = points[point]
        if sorted(found) != list(range(1, samples + 1)):
            raise SpreadError(f"{point}: samples {sorted(found)}, expected 1 to {samples}")
        for name in names:
            values = [found[index][name] for index in sorted(found)]
            rows.append((point, name, statistics.mean(values), statistics.stdev(values),
                         min(values), max(values)))
    return rows


def table(rows, samples):
    lines = [f"Point | Figure | Mean | Sigma ({samples} samples) | Least | Greatest",
             "---|---|---|---|---|---"]
    for point, name, mean, sigma, least, greatest in rows:
        lines.append(f"{point} | {name} | {mean:.6g} | {sigma:.5g} | {least:.6g} | {greatest:.6g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="a bench's run folders, OUT/spec/BENCH of signoff sim --out OUT")
    parser.add_argument("--figures", nargs="+", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("a sigma needs at least 2 samples")
    try:
        text = table(summarise(collect(args.runs, args.figures), args.figures,
                               args.samples), args.samples)
    except SpreadError as error:
        print(f"sample_spread: {error}", file=sys.stderr)
        return 1
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
