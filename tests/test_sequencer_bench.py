"""Tests of scripts/sequencer_bench.sh on the sequencer and on broken copies of it."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import planted_rtl

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "scripts/sequencer_bench.sh"

# Rows of the testbench that run through tick 30, each of which sees a late clamp edge once.
ROWS_THROUGH_TICK_30 = 102

# Checked cycles of the testbench in its two resets, and from each release of reset to
# tick 10 of the first row (six idle cycles and twice ten ticks).
CYCLES_IN_RESET = 12
CYCLES_HELD_AFTER_RESET = 26

# Clock edges in the reset test between reset and the first row start.
EDGES_BEFORE_FIRST_ROW = 17

# Rows of the testbench that reach tick 24, of which two are first rows after a reset, and
# the ticks from 4 to 23 of a row, in which XFER stays on.
ROWS_THROUGH_TICK_24 = 102
FIRST_ROWS = 2
XFER_HELD_TICKS = 20

# Ticks from 4 to 23 of every row, where the row cut by the second reset reaches tick 19.
ROW_HELD_TICKS = ROWS_THROUGH_TICK_24 * XFER_HELD_TICKS + 16

# Ticks from 0 to 19 of a row, in which AE is on in the first row after reset only, and the
# rows of the testbench that reach tick 19 (the 102 through tick 24 and the row cut by the
# second reset).
FIRST_AE_TICKS = 20
ROWS_THROUGH_TICK_19 = ROWS_THROUGH_TICK_24 + 1

def run_bench(root, env=None):
    environment = dict(os.environ, **(env or {}))
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run(["bash", SCRIPT], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=60)


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(values) == 1, output
    return int(values[0])


def copy_sources(folder):
    for part in ("rtl", "tb", "scripts"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def plant_changes(path, changes, what):
    marker = "//" if path.suffix == ".sv" else "#"
    planted = planted_rtl.apply(path.read_text(), changes)
    path.write_text(f"{marker} Deliberate test bug: {what}\n" + planted)


def plant(path, old, new, what):
    plant_changes(path, [(old, new)], what)


def test_clean_run_reports_zero_and_zero():
    result = run_bench(ROOT)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "unknown_outputs") == 0


def test_late_clamp_edge_is_counted_once_a_row(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "rtl/jelcol_seq.sv", "next_tick < 7'd30 ||", "next_tick < 7'd31 ||",
          "clamp opens at tick 31")
    result = run_bench(root)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == ROWS_THROUGH_TICK_30
    assert "clamp is 1, expected 0" in result.stderr


def test_held_start_window_one_tick_short_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "rtl/jelcol_seq.sv", "HOLD_FROM = 7'd69", "HOLD_FROM = 7'd70",
          "a start at tick 69 is dropped")
    result = run_bench(root)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0


def test_unreset_gain_flop_gives_unknown_outputs(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "rtl/jelcol_seq.sv", "      g4    <= 1'b0;\n", "",
          "g4 has no reset")
    result = run_bench(root)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == EDGES_BEFORE_FIRST_ROW
    assert figure(result.stdout, "failures") > 0


def test_missing_figure_line_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "tb/jelcol_seq_tb.sv", '$display("failures = %0d", failures);', "",
          "the figure line is never printed")
    result = run_bench(root)
    assert result.returncode != 0
    assert "failures" in result.stderr


def test_garbled_figure_line_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "tb/jelcol_seq_reset_tb.sv", '"unknown_outputs = %0d"', '"unknown_outputs = %0d.5"',
          "the figure line is not a count")
    result = run_bench(root)
    assert result.returncode != 0


def test_doubled_figure_line_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "tb/jelcol_seq_tb.sv", '$display("failures = %0d", failures);',
          '$display("failures = %0d", failures);\n      $display("failures = 0");',
          "the figure line is printed twice")
    result = run_bench(root)
    assert result.returncode != 0


def test_compile_error_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "rtl/jelcol_seq.sv", "endmodule", "", "the module is never closed")
    result = run_bench(root)
    assert result.returncode != 0
    assert "does not compile" in result.stderr


def test_missing_simulator_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("bash", "grep", "cat", "mktemp", "rm", "mkdir", "timeout", "vvp"):
        found = shutil.which(name)
        if found:
            (tools / name).symlink_to(found)
    result = run_bench(ROOT, env={"PATH": str(tools)})
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr


def test_reset_released_without_its_synchroniser_fails(tmp_path):
    for source, what in (("rst_n", "reset is released straight from the pin"),
                         ("reset_sync[0]", "reset is released through one flop")):
        root = copy_sources(tmp_path / source.replace("[", "_").replace("]", ""))
        plant(root / "rtl/jelcol_seq.sv", "assign reset_n = reset_sync[1];",
              f"assign reset_n = {source};", what)
        result = run_bench(root)
        assert result.returncode == 0, result.stderr
        assert figure(result.stdout, "failures") > 0, what
        assert figure(result.stdout, "unknown_outputs") == 0


def test_rst_off_in_reset_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "rtl/jelcol_seq.sv", "      rst   <= 1'b1;\n", "      rst   <= 1'b0;\n",
          "RST is off while the sequencer is in reset")
    result = run_bench(root)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") == CYCLES_IN_RESET
    assert "RST wrong" in result.stderr


def test_rst_dropped_before_first_row_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant_changes(root / "rtl/jelcol_seq.sv", planted_rtl.RST_LET_GO_AS_RESET_ENDS,
                  "RST is let go as reset ends")
    result = run_bench(root)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") == CYCLES_HELD_AFTER_RESET
    assert "rst is 0, expected 1" in result.stderr
    assert "RST wrong" in result.stderr


def test_rst_held_in_every_idle_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "rtl/jelcol_seq.sv", "    rst_d   = next_first_row;", "    rst_d   = 1'b1;",
          "RST is on between rows too")
    result = run_bench(root)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") > 100
    assert "rst is 1, expected 0" in result.stderr
    assert "RST wrong" in result.stderr


def test_first_release_one_tick_early_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "rtl/jelcol_seq.sv", "FIRST_RST_OFF = 7'd10", "FIRST_RST_OFF = 7'd9",
          "RST lets go at tick 9 of the first row")
    result = run_bench(root)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 2
    assert "tick 9: rst is 0, expected 1" in result.stderr


def test_xfer_let_go_at_tick_4_in_every_row_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "rtl/jelcol_seq.sv", "XFER_OFF = 7'd24", "XFER_OFF = 7'd4",
          "XFER lets go at tick 4 of every row")
    result = run_bench(root)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") == ROW_HELD_TICKS + 1
    assert "tick 4: xfer is 0, expected 1" in result.stderr
    assert "let go at ticks 4 and 4" in result.stderr


def test_xfer_held_to_tick_24_in_first_row_only_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant_changes(root / "rtl/jelcol_seq.sv", planted_rtl.XFER_HELD_IN_FIRST_ROW_ONLY,
                  "XFER lets go at tick 24 of the first row and at tick 4 of later rows")
    result = run_bench(root)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") == ROW_HELD_TICKS - FIRST_ROWS * XFER_HELD_TICKS + 1
    assert "tick 4: xfer is 0, expected 1" in result.stderr
    assert "let go at ticks 24 and 4" in result.stderr


def test_xfer_release_one_tick_early_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "rtl/jelcol_seq.sv", "XFER_OFF = 7'd24", "XFER_OFF = 7'd23",
          "XFER lets go at tick 23")
    result = run_bench(root)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") == ROWS_THROUGH_TICK_24 + 1
    assert "tick 23: xfer is 0, expected 1" in result.stderr
    assert "let go at ticks 23 and 23" in result.stderr


def test_first_row_without_ae_pulse_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant_changes(root / "rtl/jelcol_seq.sv", planted_rtl.NO_FIRST_ROW_AE,
                  "AE is off from tick 0 to tick 19 of the first row")
    result = run_bench(root)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") == FIRST_ROWS * FIRST_AE_TICKS
    assert "tick 0: ae is 0, expected 1" in result.stderr
    assert f"AE wrong in {FIRST_AE_TICKS} cycles" in result.stderr


def test_first_row_ae_pulse_one_tick_long_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "rtl/jelcol_seq.sv", "FIRST_AE_OFF = 7'd20", "FIRST_AE_OFF = 7'd21",
          "AE goes off at tick 21 of the first row")
    result = run_bench(root)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") == FIRST_ROWS
    assert "tick 20: ae is 1, expected 0" in result.stderr
    assert "AE wrong in 1 cycles" in result.stderr


def test_ae_pulse_in_every_row_fails(tmp_path):
    root = copy_sources(tmp_path)
    plant(root / "rtl/jelcol_seq.sv", "ae_d    = next_first_row ||",
          "ae_d    = next_tick < FIRST_AE_OFF ||", "AE is on from tick 0 to tick 19 of every row")
    result = run_bench(root)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") == (ROWS_THROUGH_TICK_19 - FIRST_ROWS) * FIRST_AE_TICKS
    assert "tick 0: ae is 1, expected 0" in result.stderr
    assert f"AE wrong in {FIRST_AE_TICKS} cycles" in result.stderr
