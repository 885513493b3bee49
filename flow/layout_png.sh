#!/usr/bin/env bash
# Routed sequencer from the last flow run drawn into doc/jelcol_seq_layout.png
set -euo pipefail
cd "$(dirname "$0")/.."

gds=build/flow/results/ihp-sg13g2/jelcol_seq/base/6_final.gds
[ -s "$gds" ] || { echo "layout_png: no $gds, run make flow first" >&2; exit 1; }
"${PYTHON_EXE:-python3}" scripts/layout_png.py "$gds" doc/jelcol_seq_layout.png --width 520
