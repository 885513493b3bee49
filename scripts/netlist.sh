#!/usr/bin/env bash
# netlist one xschem leaf as a subcircuit: scripts/netlist.sh xschem/CELL.sch build/xschem
set -euo pipefail
sch=$1
out=${2:-build/xschem}
cell=$(basename "$sch" .sch)
mkdir -p "$out"
export PDK=${PDK_NAME:-ihp-sg13g2}
# xschem wants a writable config folder even with an empty HOME
xhome=$(mktemp -d)
trap 'rm -rf "$xhome"' EXIT
mkdir -p "$xhome/.xschem"
rm -f "$out/$cell.spice"
HOME=$xhome TMPDIR=/tmp xschem -n -s -q -x --rcfile xschem/xschemrc \
  --tcl 'set top_is_subckt 1; set undo_type memory' -o "$out" "$sch" >"$out/$cell.log" 2>&1 || true
if [ ! -s "$out/$cell.spice" ] || ! grep -q "^.subckt $cell " "$out/$cell.spice"; then
  echo "netlist: no subcircuit for $cell, see $out/$cell.log" >&2
  exit 1
fi
