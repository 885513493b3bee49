load margin from a swept sink with a known edge
* The sink holds 10 uA down to 0.5 V and falls linearly to zero at 0.1 V, so it is 1 % low
* at 0.496 V. Row 1 resets to 1.6 V, so a 1.0 V swing ends at 0.6 V and the margin is 104 mV.
.param i_top=10u
.param v_zero=0.1
.param v_full=0.5

vline_probe line_probe 0 PWL(0 1.5 2u 1.5 12u 0.0)
bsink line_probe 0 i = {i_top}*min(1, max(0, (v(line_probe) - {v_zero})/({v_full} - {v_zero})))

.control
tran 5n 12u 0 5n
let rows_ok = 1
compose col_rst values 1.9 1.6 1.75
let margin_row = 1
let full_swing = 1.0
let t_hold_from = 1u
let t_hold_to = 2u
set probe = vline_probe
set probe_line = line_probe
source $ROOT/benches/load_margin.ctl
if margin_ok > 0
  echo "load_edge_v = $&load_edge_v"
  echo "load_margin_mv = $&load_margin_mv"
end
.endc
.end
