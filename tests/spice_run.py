"""Run a plain ngspice deck and collect the figures it echoes."""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def case(name, **values):
    """A deck from tests/cases with some of its parameters replaced, each set on a line of
    its own by .param or by let."""
    text = (CASES / name).read_text()
    for key, value in values.items():
        pattern = re.compile(rf"^(\.param {key}=|let {key} = )\S+$", re.MULTILINE)
        text, count = pattern.subn(lambda match: match.group(1) + str(value), text)
        assert count == 1, f"{name} sets {key} on no single line"
    return text


def run_deck(text, folder, kit=False):
    """Run ngspice in batch on the deck. A non-zero exit fails the caller's test."""
    folder = Path(folder)
    deck = folder / "deck.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    if kit:
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice exited with {result.returncode}\n{log}"
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log
