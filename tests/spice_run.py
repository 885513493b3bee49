"""Run a plain ngspice deck and collect the figures it echoes."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(text, folder):
    folder = Path(folder)
    deck = folder / "deck.sp"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    env = dict(os.environ, PDK=os.environ.get("PDK", "ihp-sg13g2"))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr
