* margin of the column load's cascode below the full swing of one row
.control
* needs rows_ok, col_rst, margin_row, full_swing, t_sweep_from, the replica's line node in
* probe_line and its cascode's vds and vdsat vectors in cascode_vds and cascode_vdsat; gives
* load_edge_v, load_margin_mv and margin_ok

let margin_ok = 0
let load_margin_mv = 0
let load_edge_v = -1

* cascode headroom over the replica's sweep
let headroom = $cascode_vds - $cascode_vdsat
let t_end = time[length(time) - 1]
let top_headroom = -1
if t_sweep_from ge time[0] & t_sweep_from < t_end
  meas tran top_headroom find headroom at=$&t_sweep_from
end
if top_headroom le 0
  echo "load margin: the replica's cascode was not saturated at the top of its sweep"
end

* line level where the cascode leaves saturation
let t_edge = -1
if top_headroom > 0
  meas tran t_edge when headroom=0 fall=1 from=$&t_sweep_from
  if t_edge > t_sweep_from
    meas tran load_edge_v find v($probe_line) at=$&t_edge
  else
    echo "load margin: the replica's cascode never left saturation"
  end
end

* headroom with the line at the bottom of the full swing from the row's reset level
let t_bottom = -1
if rows_ok > 0 & t_edge > t_sweep_from
  let bottom = col_rst[margin_row] - full_swing
  meas tran t_bottom when v($probe_line)=$&bottom fall=1 from=$&t_sweep_from
  if t_bottom > t_sweep_from
    let bottom_headroom = -1
    meas tran bottom_headroom find headroom at=$&t_bottom
    let load_margin_mv = 1000*bottom_headroom
    let margin_ok = 1
  else
    echo "load margin: the replica's sweep did not reach the bottom of the swing"
  end
end
.endc
