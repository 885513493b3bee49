* output change over the VRST step, for a dark and a mid-scale row
.control
* needs the rows script's results and t_up, t_down, t_down_end, step_v; the last four rows
* are mid-scale, dark with VRST stepped up, mid-scale with VRST stepped back down, and dark

* VRST just before each edge and after the second
let vrst_before = -1
let vrst_up = -1
let vrst_after = -1
let t_probe_before = t_up - 0.1u
let t_probe_up = t_down - 0.1u
let t_probe_after = t_down_end + 0.1u
meas tran vrst_before find v(vrst) at=$&t_probe_before
meas tran vrst_up find v(vrst) at=$&t_probe_up
meas tran vrst_after find v(vrst) at=$&t_probe_after
let step_up = vrst_up - vrst_before
let step_down = vrst_after - vrst_up
let step_ok = 1
if vrst_before < 0 | vrst_up < 0 | vrst_after < 0
  let step_ok = 0
end
if abs(step_up - step_v) > 0.05*abs(step_v) | abs(step_down + step_v) > 0.05*abs(step_v)
  let step_ok = 0
end
if step_ok = 0
  echo "vrst gain: VRST did not step by $&step_v V (up $&step_up, down $&step_down)"
end

if rows_ok > 0 & step_ok > 0 & nrows > 3
  let mid = nrows - 4
  let dark_step = nrows - 3
  let mid_step = nrows - 2
  let dark = nrows - 1
  let dark_ref_mv = 1000*out_rel[dark]
  let mid_ref_v = out_rel[mid]
  let vrst_gain_g4 = (out_rel[dark_step] - out_rel[dark])/step_up
  let vrst_gain_g1 = (out_rel[mid_step] - out_rel[mid])/step_down
  echo "dark_ref_mv = $&dark_ref_mv"
  echo "mid_ref_v = $&mid_ref_v"
  echo "vrst_gain_g4 = $&vrst_gain_g4"
  echo "vrst_gain_g1 = $&vrst_gain_g1"
end
.endc
