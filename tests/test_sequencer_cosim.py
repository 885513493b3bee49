"""The d_cosim harness in plain ngspice, on the synthesised sequencer and a miswired copy."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import planted_rtl

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/cosim_bits.sp"
HARNESS = ROOT / "benches/sequencer.inc"
BUILD = ROOT / "build/rtl"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
MODEL_PATH = "$ROOT/build/rtl/jelcol_seq_cosim.vvp"


@pytest.fixture(scope="module")
def built():
    subprocess.run(["bash", "scripts/build_rtl.sh"], cwd=ROOT, check=True,
                   capture_output=True, text=True, timeout=120)
    return BUILD / "jelcol_seq_cosim.vvp"


def run_deck(folder, model):
    """Run the bit check at tt, 1.2 V, with the harness inlined as signoff would."""
    folder.mkdir(exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")

    # ngspice lowercases the sim_args path, so the model sits in the run folder.
    shutil.copy(model, folder / "sequencer.vvp")
    harness = HARNESS.read_text().replace(MODEL_PATH, "./sequencer.vvp")
    assert "$ROOT" not in harness

    title, body = DECK.read_text().split("\n", 1)
    body = body.replace(".include $ROOT/benches/sequencer.inc", harness)
    header = "\n".join([
        title,
        ".lib cornerMOSlv.lib mos_tt",
        ".option method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=3.3 vddl=1.2",
    ])
    (folder / "deck.sp").write_text(header + "\n" + body)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = re.findall(r"^bit_errors = (\d+)$", result.stdout, re.MULTILINE)
    assert len(values) == 1, result.stdout
    return int(values[0]), result.stdout


def test_every_bit_reaches_its_buffer(built, tmp_path):
    errors, log = run_deck(tmp_path / "run", built)
    assert errors == 0, log


def test_swapped_outputs_are_caught(built, tmp_path):
    wrapper = (ROOT / "rtl/jelcol_seq_cosim.sv").read_text()
    swapped = (wrapper.replace(".g4        (bits_out[1])", ".g4        (bits_out[0])")
               .replace(".valid     (bits_out[0])", ".valid     (bits_out[1])"))
    assert swapped != wrapper
    source = tmp_path / "swapped.sv"
    source.write_text("// Deliberate test bug: g4 and valid change places\n" + swapped)
    model = tmp_path / "swapped.vvp"
    cells = KIT / "libs.ref/sg13g2_stdcell/verilog"
    subprocess.run(["iverilog", "-g2012", "-o", str(model), str(source),
                    str(BUILD / "jelcol_seq_syn.v"), str(cells / "sg13g2_stdcell.v"),
                    str(cells / "sg13g2_udp.v")], check=True, capture_output=True, timeout=60)

    # Each of the two outputs shows the other's rise and fall.
    errors, log = run_deck(tmp_path / "run", model)
    assert errors == 4, log


def test_missing_model_fails(tmp_path):
    errors, log = run_deck(tmp_path / "run", DECK)
    assert errors > 0, log


def build_planted(folder, changes, what):
    """An Icarus image of the cosim wrapper on a copy of the sequencer with changes made."""
    source = planted_rtl.apply((ROOT / "rtl/jelcol_seq.sv").read_text(), changes)
    planted = folder / "planted.sv"
    planted.write_text(f"// Deliberate test bug: {what}\n" + source)
    model = folder / "planted.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(model), str(ROOT / "rtl/jelcol_seq_cosim.sv"),
                    str(planted)], check=True, capture_output=True, timeout=60)
    return model


def test_rst_not_held_from_reset_is_caught(tmp_path):
    changes = [("      rst   <= 1'b1;", "      rst   <= 1'b0;"),
               *planted_rtl.RST_LET_GO_AS_RESET_ENDS]
    model = build_planted(tmp_path, changes, "RST is off in reset and before the first row")

    # Its first fall comes at tick 42, it is low before row 1, and its second fall is row 2's.
    errors, log = run_deck(tmp_path / "run", model)
    assert errors == 3, log
    assert "rst falls at tick 42" in log


def test_xfer_let_go_at_tick_4_is_caught(tmp_path):
    model = build_planted(tmp_path, [("XFER_OFF = 7'd24", "XFER_OFF = 7'd4")],
                          "XFER lets go at tick 4 of every row")

    # Both falls move, row 1's to tick 4 and row 2's to tick 88.
    errors, log = run_deck(tmp_path / "run", model)
    assert errors == 2, log
    assert "xfer falls at tick 4" in log
    assert "xfer falls again at tick 88" in log


def test_xfer_held_in_first_row_only_is_caught(tmp_path):
    model = build_planted(tmp_path, planted_rtl.XFER_HELD_IN_FIRST_ROW_ONLY,
                          "XFER lets go at tick 24 of row 1 and tick 4 of row 2")

    # Only row 2's fall moves.
    errors, log = run_deck(tmp_path / "run", model)
    assert errors == 1, log
    assert "xfer falls again at tick 88" in log


def test_first_row_without_ae_pulse_is_caught(tmp_path):
    model = build_planted(tmp_path, planted_rtl.NO_FIRST_ROW_AE,
                          "AE is off from tick 0 to tick 19 of row 1")

    # Row 1's pulse from tick 32 is taken as its first, so every AE edge lands one pulse
    # late and row 2 has none left to match.
    errors, log = run_deck(tmp_path / "run", model)
    assert errors == 6, log
    assert "ae rises at tick 32" in log
    assert "ae falls again at tick 136" in log
