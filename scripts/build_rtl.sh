#!/usr/bin/env bash
# Build the sequencer's simulation images and gate netlist in build/rtl
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/rtl
stdcell=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cell_models=("$stdcell/verilog/sg13g2_stdcell.v" "$stdcell/verilog/sg13g2_udp.v")

for tool in iverilog vvp yosys; do
  command -v "$tool" >/dev/null || { echo "build_rtl: $tool not found" >&2; exit 1; }
done
for file in "$liberty" "${cell_models[@]}"; do
  [ -s "$file" ] || { echo "build_rtl: missing $file" >&2; exit 1; }
done
mkdir -p "$out"

# RTL runs
iverilog -g2012 -o "$out/jelcol_seq_tb.vvp" rtl/jelcol_seq.sv tb/jelcol_seq_tb.sv
iverilog -g2012 -o "$out/jelcol_seq_reset_tb.vvp" rtl/jelcol_seq.sv tb/jelcol_seq_reset_tb.sv

# synthesis
# abc hangs where TMPDIR is long and TERM unset, so it gets /tmp.
TMPDIR=/tmp TERM=${TERM:-dumb} yosys -q -l "$out/yosys.log" -p "
  read_liberty -lib $liberty;
  read_slang rtl/jelcol_seq.sv;
  synth -top jelcol_seq -flatten;
  dfflibmap -liberty $liberty;
  abc -liberty $liberty;
  opt_clean;
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO;
  opt_clean;
  check -assert;
  stat -liberty $liberty;
  write_verilog -noattr $out/jelcol_seq_syn.v
"

# gate-level runs
# The kit's models carry specify blocks that Icarus only partly reads, so its warnings go to a log.
iverilog -g2012 -o "$out/jelcol_seq_syn_tb.vvp" "$out/jelcol_seq_syn.v" "${cell_models[@]}" \
  tb/jelcol_seq_tb.sv 2>"$out/iverilog_gates.log"
iverilog -g2012 -o "$out/jelcol_seq_syn_reset_tb.vvp" "$out/jelcol_seq_syn.v" "${cell_models[@]}" \
  tb/jelcol_seq_reset_tb.sv 2>>"$out/iverilog_gates.log"

gate_run=$(vvp -n "$out/jelcol_seq_syn_tb.vvp")
gate_reset=$(vvp -n "$out/jelcol_seq_syn_reset_tb.vvp")
echo "$gate_run" >"$out/jelcol_seq_syn_tb.log"
echo "$gate_reset" >"$out/jelcol_seq_syn_reset_tb.log"
if ! grep -qx 'failures = 0' <<<"$gate_run" || ! grep -qx 'unknown_outputs = 0' <<<"$gate_reset"; then
  echo "build_rtl: the gate netlist fails the testbench, see $out/jelcol_seq_syn_tb.log" >&2
  exit 1
fi

# d_cosim model on the gate netlist
iverilog -g2012 -o "$out/jelcol_seq_cosim.vvp" rtl/jelcol_seq_cosim.sv "$out/jelcol_seq_syn.v" \
  "${cell_models[@]}" 2>>"$out/iverilog_gates.log"

echo "build_rtl: $out/jelcol_seq_syn.v passes the testbench, $out/jelcol_seq_cosim.vvp built"
