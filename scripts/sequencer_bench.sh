#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus
set -uo pipefail

fail() {
  echo "sequencer_bench: $*" >&2
  exit 1
}

for tool in iverilog vvp timeout; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in rtl/jelcol_seq.sv tb/jelcol_seq_tb.sv tb/jelcol_seq_reset_tb.sv; do
  [ -s "$file" ] || fail "missing $file"
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work" || fail "cannot make $work"
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

# compile, run and pass on the one figure line of a bench
run_bench() {
  local name=$1 testbench=$2 figure=$3
  local log=$work/$name.log

  if ! iverilog -g2012 -o "$work/$name.vvp" rtl/jelcol_seq.sv "$testbench" >"$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    fail "$testbench does not compile"
  fi
  if ! timeout 300 vvp -n "$work/$name.vvp" >"$log" 2>&1; then
    cat "$log" >&2
    fail "$name run failed"
  fi

  # Any line that names the figure must be exactly one well-formed line.
  local candidates
  candidates=$(grep -E "(^|[^a-z_])$figure[^a-z_]*[=:]" "$log")
  if [ "$(grep -c . <<<"$candidates")" -ne 1 ]; then
    cat "$log" >&2
    fail "$name printed no single $figure line"
  fi
  if ! grep -qxE "$figure = [0-9]+" <<<"$candidates"; then
    fail "$name printed a garbled line: $candidates"
  fi

  grep -vE "^$figure = |\\\$finish called" "$log" >&2
  echo "$candidates"
}

run_bench jelcol_seq_tb tb/jelcol_seq_tb.sv failures
run_bench jelcol_seq_reset_tb tb/jelcol_seq_reset_tb.sv unknown_outputs
