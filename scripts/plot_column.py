"""Plot the column line and the output of a column bench run."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# first row's SEL edge in column_harness.inc (t0 + lat) and the row period, us
FIRST_ROW = 1.325
ROW_PERIOD = 4.05
ROWS = ["dark g4", "full g1", "sat g1", "eclipse g1", "eclipse g4", "sat g4", "dark g4", "mid g4"]


def read_waves(path):
    """wrdata writes a time column before each vector; keep one time and the three values."""
    time, col, out = [], [], []
    with open(path) as waves:
        for line in waves:
            fields = line.split()
            if len(fields) != 6:
                raise ValueError(f"{path}: expected 6 columns, got {len(fields)}")
            time.append(float(fields[0]) * 1e6)
            col.append(float(fields[1]))
            out.append(float(fields[3]))
    if not time:
        raise ValueError(f"{path}: no data")
    return time, col, out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves")
    parser.add_argument("png")
    parser.add_argument("--title", default="column bench, typical, schematic")
    args = parser.parse_args()
    try:
        time, col, out = read_waves(args.waves)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_column: {error}")

    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(time, col, lw=0.8, label="COL")
    axis.plot(time, out, lw=0.8, label="OUT")
    for index, name in enumerate(ROWS):
        start = FIRST_ROW + index * ROW_PERIOD
        axis.axvline(start, color="0.85", lw=0.6)
        axis.text(start + 0.1, 3.45, name, fontsize=7)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_ylim(-0.1, 3.7)
    axis.set_title(args.title, fontsize=9)
    axis.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
