load margin and floor gap from a swept line with a known cascode edge
* The cascode's source sits at v_sink and its vdsat is v_sat, so it leaves saturation with
* the line at v_sink + v_sat (0.5 V). Row 1 resets to 1.9 V with a gain of 0.8, so an output
* of 1.0 V needs 1.25 V of swing. Less three sigma of 10 mV, the lowest signal level is
* 0.62 V and the margin there is 120 mV. Rows 3 and 4 sit on the floor, whose highest read
* is 1.3 V, and the lowest in-range reset level is row 0's 1.7 V, so the floor gap is 370 mV.
.param v_sink=0.4
.param v_sat=0.1

vline_probe line_probe 0 PWL(0 1.5 2u 1.5 12u 0.0)
bvds cascode_vds 0 v = v(line_probe) - {v_sink}
bvdsat cascode_vdsat 0 v = {v_sat}

.control
tran 5n 12u 0 5n
let rows_ok = 1
let nrows = 5
compose gains values 1 1 4 1 4
compose kinds values 1 1 1 2 2
compose col_rst values 1.7 1.9 1.85 1.3 1.25
compose swing values 0.5 1.0 0.2 0.1 0.05
compose out_rel values 0.5 0.8 0.8 1.0 1.0
compose floor_rows values 3 4
let full_scale = 1.0
let reset_sigma = 0.01
let margin_row = 1
let t_sweep_from = 2u
set probe_line = line_probe
set cascode_vds = v(cascode_vds)
set cascode_vdsat = v(cascode_vdsat)
source $ROOT/benches/load_margin.ctl
if margin_ok > 0
  echo "load_gain_g1 = $&load_gain_g1"
  echo "load_bottom_v = $&load_bottom_v"
  echo "load_edge_v = $&load_edge_v"
  echo "load_margin_mv = $&load_margin_mv"
end
if floor_ok > 0
  echo "floor_v = $&floor_v"
  echo "floor_gap_mv = $&floor_gap_mv"
end
.endc
.end
