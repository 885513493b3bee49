load margin from a swept line with a known cascode edge
* The cascode's source sits at v_sink and its vdsat is v_sat, so it leaves saturation with
* the line at v_sink + v_sat (0.5 V). Row 1 resets to 1.6 V, so a 1.0 V swing ends at 0.6 V
* and the margin there is 100 mV.
.param v_sink=0.4
.param v_sat=0.1

vline_probe line_probe 0 PWL(0 1.5 2u 1.5 12u 0.0)
bvds cascode_vds 0 v = v(line_probe) - {v_sink}
bvdsat cascode_vdsat 0 v = {v_sat}

.control
tran 5n 12u 0 5n
let rows_ok = 1
compose col_rst values 1.9 1.6 1.75
let margin_row = 1
let full_swing = 1.0
let t_sweep_from = 2u
set probe_line = line_probe
set cascode_vds = v(cascode_vds)
set cascode_vdsat = v(cascode_vdsat)
source $ROOT/benches/load_margin.ctl
if margin_ok > 0
  echo "load_edge_v = $&load_edge_v"
  echo "load_margin_mv = $&load_margin_mv"
end
.endc
.end
