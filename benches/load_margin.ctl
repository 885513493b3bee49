* margin of the column load below the full swing of one row
.control
* needs rows_ok, col_rst, margin_row, full_swing, t_hold_from, t_hold_to, the replica's
* line source in probe and its line node in probe_line; gives load_edge_v, load_margin_mv
* and margin_ok

let margin_ok = 0
let load_margin_mv = 0
let load_edge_v = 0

* sink current while the line is held
let t_end = time[length(time) - 1]
let hold_ok = 0
let i_hold = 1e9
let v_hold_min = -1
let v_hold_max = -1
if t_hold_to > t_hold_from & t_hold_from ge time[0] & t_hold_to < t_end
  meas tran i_hold avg i($probe) from=$&t_hold_from to=$&t_hold_to
  meas tran v_hold_min min v($probe_line) from=$&t_hold_from to=$&t_hold_to
  meas tran v_hold_max max v($probe_line) from=$&t_hold_from to=$&t_hold_to
end

* A source delivers the sink's current out of its positive node, which ngspice counts as
* negative.
if i_hold < 0 & v_hold_min > 0 & v_hold_max - v_hold_min < 1m
  let hold_ok = 1
else
  echo "load margin: the replica's line was not held steady with current flowing"
end

* line level where the sink current has fallen 1 % below its held value
let t_edge = -1
if hold_ok > 0
  let sink = -i($probe)
  let sink_edge = -0.99*i_hold
  meas tran t_edge when sink=$&sink_edge fall=1 from=$&t_hold_to
  if t_edge > t_hold_to
    meas tran load_edge_v find v($probe_line) at=$&t_edge
  else
    echo "load margin: the sink current never fell 1 % below its held value"
  end
end

* bottom of the full swing from the row's reset level
if rows_ok > 0 & t_edge > t_hold_to
  let bottom = col_rst[margin_row] - full_swing
  let load_margin_mv = 1000*(bottom - load_edge_v)
  let margin_ok = 1
end
.endc
