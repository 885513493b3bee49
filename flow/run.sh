#!/usr/bin/env bash
# jelcol_seq through the kit's stock OpenROAD flow, then OpenSTA at each corner alone
set -euo pipefail
cd "$(dirname "$0")/.."

export JELCOL_ROOT=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp
export TERM=${TERM:-dumb}
work=$PWD/build/flow
results=$work/results/ihp-sg13g2/jelcol_seq/base
cores=${FLOW_CORES:-2}

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make openroad yosys klayout timeout; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow at $FLOW_HOME"

rm -rf "$work"
mkdir -p "$work"

# place and route
timeout 1200 make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish >"$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
}
for file in 6_final.odb 6_final.v 6_final.sdc 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# sign-off timing, one corner loaded at a time
for corner in slow fast; do
  FLOW_RESULTS=$results FLOW_CORNER=$corner timeout 300 openroad -exit -no_init -threads 1 \
    flow/sta.tcl >"$work/sta_$corner.log" 2>&1 || {
    tail -n 30 "$work/sta_$corner.log" >&2
    fail "OpenSTA at $corner failed, see $work/sta_$corner.log"
  }
done

echo "flow: results in $results"
