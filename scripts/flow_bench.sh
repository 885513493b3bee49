#!/usr/bin/env bash
# Sequencer through the OpenROAD flow: slack at slow and fast, routing violations, routed netlist in Icarus
set -uo pipefail
cd "$(dirname "$0")/.."

fail() {
  echo "flow_bench: $*" >&2
  exit 1
}

for tool in python3 iverilog vvp timeout; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
stdcell=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
cell_models=("$stdcell/verilog/sg13g2_stdcell.v" "$stdcell/verilog/sg13g2_udp.v")
for file in "${cell_models[@]}" tb/jelcol_seq_tb.sv tb/jelcol_seq_reset_tb.sv; do
  [ -s "$file" ] || fail "missing $file"
done

flow/run.sh >&2 || fail "the flow failed"

work=build/flow
results=$work/results/ihp-sg13g2/jelcol_seq/base
routed=$results/6_final.v
[ -s "$routed" ] || fail "no routed netlist $routed"

# routed netlist in the testbench and the reset test
run_gates() {
  local name=$1 testbench=$2 figure=$3
  local log=$work/$name.log

  if ! iverilog -g2012 -o "$work/$name.vvp" "$routed" "${cell_models[@]}" "$testbench" \
    >"$work/$name.compile.log" 2>&1; then
    tail -n 20 "$work/$name.compile.log" >&2
    fail "$testbench does not compile with the routed netlist"
  fi
  if ! timeout 300 vvp -n "$work/$name.vvp" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "$name run failed"
  fi
  if [ "$(grep -cE "(^|[^a-z_])$figure[^a-z_]*[=:]" "$log")" -ne 1 ] || ! grep -qx "$figure = 0" "$log"; then
    cat "$log" >&2
    fail "the routed netlist fails $testbench"
  fi
  echo "flow_bench: routed netlist, $(grep -x "$figure = 0" "$log")" >&2
}

run_gates routed_tb tb/jelcol_seq_tb.sv failures
run_gates routed_reset_tb tb/jelcol_seq_reset_tb.sv unknown_outputs

# figures
python3 flow/flow_figures.py \
  --sta slow="$work/sta_slow.log" --sta fast="$work/sta_fast.log" \
  --drc "$work/reports/ihp-sg13g2/jelcol_seq/base/5_route_drc.rpt" \
  --metrics "$work/logs/ihp-sg13g2/jelcol_seq/base/5_2_route.json" || fail "no figures"
