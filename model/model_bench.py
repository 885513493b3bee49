#!/usr/bin/env python3
"""jelcol model bench: block runs, the real-number model in Icarus, and the chain it answers to."""

import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["rtl/jelcol_seq.sv", "model/jelcol_sampler_model.sv", "model/jelcol_amp_model.sv",
                 "model/jelcol_column_model.sv", "model/jelcol_model_tb.sv"]
POINTS = 5
SHARE_STEP = 0.25
OUT_STEP = 0.25
NGSPICE_MINUTES = 20
WORKERS = 3
REPEATS = 64

BLOCKS = [("share", "jelcol island rise"), ("caps", "jelcol core capacitances"), ("open_loop", "jelcol OTA gain"),
          ("steps", "jelcol core steps"), ("aperture", "jelcol clamp aperture"), ("precharge", "jelcol B precharge")]
RUN_ORDER = ["chain", "noise", "steps", "share", "open_loop", "aperture", "precharge", "caps"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


class BenchError(Exception):
    pass


# deck assembly

def flatten(path, drop, seen=None):
    """Deck text with project includes expanded, $ROOT filled in and the dropped files left out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing deck file {path}")
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise BenchError(f"{path} includes itself")
    seen = seen | {path.resolve()}

    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1).strip("'\""))
            if target.name in drop:
                lines.append(f"* {target.name} comes from the netlist")
                continue
            if not target.is_absolute():
                target = path.parent / target
            lines.extend(flatten(target, drop, seen).splitlines())
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def link_cosim(text, work):
    """d_cosim images linked into the run folder under short names, as the run expects them."""
    def replace(match):
        target = Path(match.group(1))
        if not target.is_file():
            raise BenchError(f"missing d_cosim image {target}")
        link = work / f"cosim_{target.stem}.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
        return f'sim_args=["./{link.name}"]'
    return re.sub(r'sim_args=\["([^"]+\.vvp)"\]', replace, text)


def compose(title, body, header, netlist, schematic_names):
    text = body
    if schematic_names:
        text = text.replace("xcore.xarray_f", "xcore.xarray.f").replace("xcore.xsampler_a", "xcore.xsampler.a")
    return f"* {title}\n.include {header}\n.include {netlist}\n{text}.end\n"


def strip_title_and_end(text):
    lines = text.splitlines()
    body = lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join(body) + "\n"


# ngspice

def parse_figures(text):
    """Every 'name = number' line, in order; a name printed twice keeps a list."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"garbled figure line: {line.strip()}")
        if not math.isfinite(number):
            raise BenchError(f"figure {name} is not finite")
        figures.setdefault(name, []).append(number)
    return figures


def write_deck(deck_text, name, work):
    deck = work / f"{name}.sp"
    deck.write_text(link_cosim(deck_text, work))
    return deck


def ngspice_figures(name, log, returncode, stdout, stderr):
    output = stdout + stderr
    log.write_text(output)
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}, see {log}")
    for line in output.splitlines():
        if ERROR.search(line) and "no compatibility mode" not in line.lower():
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    return parse_figures(stdout)


class Runs:
    """ngspice runs side by side in a pool of threads, each run with its own deck, log and output files.

    The decks are written by the caller's thread, so no two runs make the d_cosim links at once.
    """

    def __init__(self, work, workers=WORKERS):
        self.work = work
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.lock = threading.Lock()
        self.processes = []
        self.stopped = False

    def submit(self, deck_text, name):
        deck = write_deck(deck_text, name, self.work)
        return self.pool.submit(self.run, deck, name)

    def run(self, deck, name):
        with self.lock:
            if self.stopped:
                raise BenchError(f"{name}: not run, the bench stopped")
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.work, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True)
            self.processes.append(process)
        try:
            stdout, stderr = process.communicate(timeout=NGSPICE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            process.communicate()
            raise BenchError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes")
        return ngspice_figures(name, self.work / f"{name}.log", process.returncode, stdout, stderr)

    def stop(self):
        """Runs still going are killed and queued ones dropped, so a failed bench ends at once."""
        with self.lock:
            self.stopped = True
            for process in self.processes:
                if process.poll() is None:
                    process.kill()
        self.pool.shutdown(wait=True, cancel_futures=True)


def one(figures, name, run):
    values = figures.get(name)
    if not values:
        raise BenchError(f"{run} printed no {name}")
    if len(values) != 1:
        raise BenchError(f"{run} printed {name} {len(values)} times")
    return values[0]


# waveform measures

def read_wrdata(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing waveform {path}")
    rows = []
    with path.open() as handle:
        header = handle.readline().split()
        if len(header) != columns + 1:
            raise BenchError(f"{path}: header has {len(header)} columns, not {columns + 1}")
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns + 1:
                raise BenchError(f"{path}: a line has {len(fields)} fields")
            rows.append([float(field) for field in fields])
    if len(rows) < 10:
        raise BenchError(f"{path}: only {len(rows)} points")
    return [list(column) for column in zip(*rows)]


def value_at(times, values, instant):
    if instant < times[0] or instant > times[-1]:
        raise BenchError(f"no waveform at {instant:.4g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (instant - times[low]) / span


def step_response(times, values, start, end):
    """Slew rate (V/ns) and settling time constant (ns) of one output step between two instants.

    The slew is the steepest slope over any 1 ns. The time constant comes from the last
    crossings of the 10 % and 1 % error bands, tau = (t_1 - t_10) / ln 10.
    """
    first = value_at(times, values, start)
    final = value_at(times, values, end)
    step = final - first
    if abs(step) < 0.05:
        raise BenchError(f"output step of {step * 1e3:.1f} mV is too small to read a time constant")

    grid = [start + n * 0.25e-9 for n in range(int((end - start) / 0.25e-9) + 1)]
    levels = [value_at(times, values, instant) for instant in grid]
    slope = 0.0
    for n in range(len(grid) - 4):
        slope = max(slope, abs(levels[n + 4] - levels[n]) / 1.0)
    if slope <= 0:
        raise BenchError("the output never moves")

    def last_crossing(band):
        crossing = None
        for n in range(1, len(grid)):
            before = abs(levels[n - 1] - final) - band
            after = abs(levels[n] - final) - band
            if before > 0 >= after:
                crossing = grid[n - 1] + (grid[n] - grid[n - 1]) * before / (before - after)
        if crossing is None:
            raise BenchError(f"the output never enters the {band * 1e3:.2f} mV band")
        return crossing

    t_10 = last_crossing(0.1 * abs(step))
    t_1 = last_crossing(0.01 * abs(step))
    if t_1 <= t_10:
        raise BenchError("the 1 % band is reached before the 10 % band")
    return slope, (t_1 - t_10) / math.log(10) * 1e9


# block runs

def share_table(figures):
    share = [one(figures, f"share_{n}", "share") for n in range(POINTS)]
    for n in range(1, POINTS):
        if share[n] <= share[n - 1]:
            raise BenchError(f"share table does not rise: {share}")
    return share


def capacitances(figures):
    """C_island, C_f and C_tot at both gains, in fF.

    A node name that the netlist lacks would give ngspice a new, empty node to force, and
    its capacitance would read near zero, so each value must look like the array it stands for.
    """
    values = {}
    for gain in (1, 4):
        for name in ("c_island", "c_f", "c_tot"):
            values[f"{name}_g{gain}_ff"] = one(figures, f"{name}_g{gain}_ff", "caps")
        island, feedback, total = (values[f"{name}_g{gain}_ff"] for name in ("c_island", "c_f", "c_tot"))
        if not (island > 50 and feedback > 10 and total > island + feedback):
            raise BenchError(f"capacitances on X at gain {gain} are not those of the array: "
                             f"C_island {island}, C_f {feedback}, C_tot {total} fF")
    if not values["c_f_g1_ff"] > 2 * values["c_f_g4_ff"]:
        raise BenchError("C_f at gain 1 is not larger than at gain 4")
    return values


def inverse_gain_table(figures):
    table = [one(figures, f"inverse_gain_{n}", "open_loop") for n in range(POINTS)]
    for value in table:
        if not 0 < value < 0.05:
            raise BenchError(f"OTA inverse gain {value} is out of range (gain under 20 or negative)")
    return table


def steps_parameters(work, tick=50e-9, period=72 * 50e-9):
    times, out, clamp, vamp = read_wrdata(work / "steps.dat", 3)
    valid_end = [row * period + 68 * tick - 10e-9 for row in range(4)]
    clamp_edge = [row * period + 56 * tick for row in range(4)]
    dark_g1 = value_at(times, out, valid_end[0]) - value_at(times, vamp, valid_end[0])
    dark_g4 = value_at(times, out, valid_end[2]) - value_at(times, vamp, valid_end[2])
    slew, tau = step_response(times, out, clamp_edge[3], valid_end[3])
    return {"offset_g1": dark_g1, "offset_g4": dark_g4, "slew_v_per_ns": slew, "tau_ns": tau}


def aperture_parameters(figures, share):
    """Clamp line delay and hold instant after the clamp's logic edge, in ns.

    Row 1 of the aperture run holds the column line still through the clamp opening and row 2
    ramps it; both end at the same level. The island of row 2 differs by the local share slope
    times the distance between the two held levels, which puts the held level on the ramp.
    """
    run = "aperture"
    logic_to_line = one(figures, "clamp_delay_ns", run)
    ramp = one(figures, "ramp_v_per_ns", run)
    still, ramped = one(figures, "island_still", run), one(figures, "island_ramp", run)
    col_still, col_at_logic = one(figures, "col_still", run), one(figures, "col_at_logic", run)
    if ramp <= 0:
        raise BenchError(f"aperture ramp of {ramp} V/ns does not rise")
    if not 0 < logic_to_line < 50:
        raise BenchError(f"clamp line delay of {logic_to_line} ns is out of range")
    slope = (share[3] - share[1]) / (2 * SHARE_STEP)
    held = col_still + (still - ramped) / slope
    hold = (held - col_at_logic) / ramp
    if abs(hold) > 50:
        raise BenchError(f"hold instant {hold} ns from the logic edge is out of range")
    return {"clamp_delay_ns": logic_to_line, "hold_delay_ns": hold}


def precharge_parameters(figures):
    """Island shift from the column line's movement while B floats and A is clamped.

    Row 2 of the precharge run steps the line by -0.5 V once B floats, which gives the
    coupling (island volts per line volt). Row 3 ramps it through the XFER edge, and what its
    island shows beyond the coupling of the fall after the edge is the slope times a time
    constant, the lag of A behind VM when B is cut off.
    """
    run = "precharge"
    still = one(figures, "island_still", run)
    step = one(figures, "island_step", run)
    ramp = one(figures, "island_ramp", run)
    slope = one(figures, "col_slope_v_per_ns", run)
    col_at_open, col_still = one(figures, "col_at_open", run), one(figures, "col_still", run)
    if slope >= 0:
        raise BenchError(f"precharge ramp of {slope} V/ns does not fall")
    coupling = (step - still) / -0.5
    fall_after_open = col_still - col_at_open
    track = (ramp - still - coupling * fall_after_open) / slope
    if not -0.1 < coupling < 0.1 or not -50 < track < 50:
        raise BenchError(f"precharge coupling {coupling} or time constant {track} ns is out of range")
    return {"precharge_coupling": coupling, "precharge_track_ns": track}


def chain_rows(figures):
    """Rows of the gain bench: (gain, swing, reset level, output over VAMP)."""
    names = ("c_sig", "c_rst", "o_out", "o_amp")
    counts = {len(figures.get(name, [])) for name in names}
    if len(counts) != 1 or counts == {0}:
        raise BenchError("the chain run printed uneven or no row levels")
    count = counts.pop()
    if count != 4:
        raise BenchError(f"the chain run printed {count} rows, not 4")
    gains = [1, 1, 4, 4]
    rows = []
    for row in range(count):
        signal, reset = figures["c_sig"][row], figures["c_rst"][row]
        rows.append((gains[row], reset - signal, reset, figures["o_out"][row] - figures["o_amp"][row]))
    return rows


def two_level_gain(rows, gain):
    chosen = [row for row in rows if row[0] == gain]
    if len(chosen) != 2:
        raise BenchError(f"{len(chosen)} rows at gain {gain}, not 2")
    (_, swing_a, _, out_a), (_, swing_b, _, out_b) = chosen
    if abs(swing_b - swing_a) < 1e-3:
        raise BenchError(f"the two swings at gain {gain} are equal")
    return (out_b - out_a) / (swing_b - swing_a)


def mean_rows(outputs, period):
    """Model rows folded onto the first period rows and averaged: (gain, swing, 0, mean output)."""
    total = len({row for row, _ in outputs})
    if total == 0 or total % period:
        raise BenchError(f"{total} model rows do not fold onto {period}")
    folded = []
    for first in range(period):
        chosen = [outputs[(row, 0)] for row in range(first, total, period)]
        gains = {gain for gain, _, _ in chosen}
        swings = {round(swing, 6) for _, swing, _ in chosen}
        if len(gains) != 1 or len(swings) != 1:
            raise BenchError(f"model rows {first} mod {period} differ in gain or swing")
        folded.append((chosen[0][0], chosen[0][1], 0.0, sum(out for _, _, out in chosen) / len(chosen)))
    return folded


def gain_error_pct(model_gain, chain_gain):
    if chain_gain == 0:
        raise BenchError("chain gain is zero")
    return abs(model_gain - chain_gain) / abs(chain_gain) * 100


# model run

def write_parameters(path, parameters):
    names = ["share_step", "c_island_g1_ff", "c_island_g4_ff", "c_f_g1_ff", "c_f_g4_ff", "c_tot_g1_ff", "c_tot_g4_ff",
             "out_step", "offset_g1", "offset_g4", "tau_ns", "slew_v_per_ns", "noise_in_rms",
             "hold_delay_ns", "clamp_delay_ns", "precharge_track_ns", "precharge_coupling"]
    names += [f"share_{n}" for n in range(POINTS)] + [f"inverse_gain_{n}" for n in range(POINTS)]
    with open(path, "w") as handle:
        for name in names:
            handle.write(f"{name} = {parameters[name]:.10g}\n")


def compile_model(work, columns=1):
    image = Path(work).resolve() / f"model_{columns}.vvp"
    command = ["iverilog", "-g2012", f"-Pjelcol_model_tb.COLUMNS={columns}", "-s", "jelcol_model_tb",
               "-o", str(image)] + [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model does not compile:\n{result.stdout}{result.stderr}")
    return image


def run_model(image, parameters_path, rows_path, work, offsets_path=None, seed=1, minutes=30, light_end=None):
    command = ["vvp", "-n", str(image), f"+params={parameters_path}", f"+rows={rows_path}", f"+seed={seed}"]
    if offsets_path:
        command.append(f"+offsets={offsets_path}")
    if light_end is not None:
        command.append(f"+light_end={light_end}")
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {minutes} minutes")
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise BenchError(f"the model run failed:\n{result.stdout}{result.stderr}")
    return parse_model_output(result.stdout)


ROW_LINE = re.compile(r"^row (\d+) column (\d+) gain ([14]) swing (\S+) out (\S+)$")


def parse_model_output(text):
    """Outputs by row and column, and the row count the model printed at its end."""
    outputs = {}
    expected = None
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            row, column = int(match.group(1)), int(match.group(2))
            outputs[(row, column)] = (int(match.group(3)), float(match.group(4)), float(match.group(5)))
            continue
        if line.startswith("model_rows = "):
            expected = int(line.split("=")[1])
        elif line.startswith("row "):
            raise BenchError(f"garbled model line: {line.strip()}")
    if expected is None:
        raise BenchError("the model did not finish its rows")
    rows = {row for row, _ in outputs}
    if rows != set(range(expected)):
        raise BenchError(f"the model printed rows {sorted(rows)} of {expected}")
    return outputs


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; the model bench runs under signoff")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    netlist_text = netlist.read_text()
    if ".subckt jelcol_core" not in netlist_text.lower():
        raise BenchError("the netlist holds no jelcol_core")
    schematic_names = "xarray_f" not in netlist_text
    drop = {"jelcol_core.spice", "sg13g2_stdcell.spice"}

    def deck(path, title):
        return compose(title, strip_title_and_end(flatten(path, drop)), header, netlist, schematic_names)

    # decks at this corner
    decks = {name: deck(ROOT / "model" / "blocks" / f"{name}.sp", title) for name, title in BLOCKS}
    decks["noise"] = deck(ROOT / "benches" / "noise.sp", "jelcol read noise")
    decks["chain"] = deck(ROOT / "benches" / "gain.sp", "jelcol chain gain")

    # runs, the longest first
    # The figures are read below in the order in which the runs once went one after another,
    # so a bench with more than one failure stops on the same one as before.
    runs = Runs(work)
    try:
        running = {name: runs.submit(decks[name], name) for name in sorted(decks, key=RUN_ORDER.index)}

        share = share_table(running["share"].result())
        caps = running["caps"].result()
        inverse = inverse_gain_table(running["open_loop"].result())
        running["steps"].result()
        parameters = steps_parameters(work)
        parameters.update(aperture_parameters(running["aperture"].result(), share))
        parameters.update(precharge_parameters(running["precharge"].result()))
        noise = running["noise"].result()
        parameters["noise_in_rms"] = one(noise, "read_noise_g4_uv", "noise") * 1e-6

        parameters.update(capacitances(caps))
        parameters["share_step"] = SHARE_STEP
        parameters["out_step"] = OUT_STEP
        for n in range(POINTS):
            parameters[f"share_{n}"] = share[n]
            parameters[f"inverse_gain_{n}"] = inverse[n]
        parameters_path = work / "model_parameters.txt"
        write_parameters(parameters_path, parameters)

        # the chain of transistors
        chain = running["chain"].result()
    finally:
        runs.stop()

    rows = chain_rows(chain)
    chain_g1 = two_level_gain(rows, 1)
    chain_g4 = two_level_gain(rows, 4)
    for gain, printed, computed in ((1, one(chain, "gain_g1", "chain"), chain_g1), (4, one(chain, "gain_g4", "chain"), chain_g4)):
        if abs(printed - computed) > 1e-4 * abs(printed):
            raise BenchError(f"chain gain at gain {gain}: rows give {computed}, the bench printed {printed}")

    # the model on the same column swings
    # Each chain row runs REPEATS times and the mean is taken, because the model carries the
    # read noise and the transistor chain does not.
    rows_path = work / "model_rows.txt"
    rows_path.write_text("".join(f"{gain} {swing:.9f} {reset:.9f}\n"
                                 for _ in range(REPEATS) for gain, swing, reset, _ in rows))
    image = compile_model(work)
    outputs = run_model(image, parameters_path, rows_path, work, seed=int(os.environ.get("SIGNOFF_SEED") or 1))
    model_rows = mean_rows(outputs, len(rows))
    model_g1 = two_level_gain(model_rows, 1)
    model_g4 = two_level_gain(model_rows, 4)

    print(f"chain_gain_g1 = {chain_g1:.6f}")
    print(f"chain_gain_g4 = {chain_g4:.6f}")
    print(f"model_gain_g1 = {model_g1:.6f}")
    print(f"model_gain_g4 = {model_g4:.6f}")
    print(f"gain_error_g1_pct = {gain_error_pct(model_g1, chain_g1):.4f}")
    print(f"gain_error_g4_pct = {gain_error_pct(model_g4, chain_g4):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
