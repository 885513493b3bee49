* load cascode margin at the lowest in-range signal level, and the anti-eclipse floor's gap
.control
* needs rows_ok, nrows, gains, kinds, col_rst, swing, out_rel, full_scale, reset_sigma,
* margin_row, floor_rows, t_sweep_from, the replica's line node in probe_line and its
* cascode's vds and vdsat vectors in cascode_vds and cascode_vdsat; gives load_gain_g1,
* load_bottom_v, load_edge_v, load_margin_mv and margin_ok, and floor_v, floor_gap_mv and
* floor_ok

let margin_ok = 0
let floor_ok = 0
let load_margin_mv = 0
let floor_gap_mv = 0
let load_edge_v = -1
let load_bottom_v = -1
let load_gain_g1 = -1
let floor_v = -1

* reset spread
* A missing or garbled reset_sigma leaves spread at -1, which stops both figures.
let spread = -1
let spread = 3*reset_sigma
if spread le 0
  echo "load margin: no reset level spread"
end

* gain of the full-scale row, out over swing
let rows_fit = 0
if rows_ok > 0 & spread > 0
  let rows_fit = 1
  if gains[margin_row] <> 1 | kinds[margin_row] <> 1
    let rows_fit = 0
    echo "load margin: row $&margin_row is not an in-range gain-1 row"
  end
  if swing[margin_row] le 0 | out_rel[margin_row] le 0
    let rows_fit = 0
    echo "load margin: row $&margin_row has no swing"
  end
end
if rows_fit > 0
  let load_gain_g1 = out_rel[margin_row]/swing[margin_row]
  let load_bottom_v = col_rst[margin_row] - spread - full_scale/load_gain_g1
end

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

* headroom with the line at the lowest in-range signal level
let t_bottom = -1
if rows_fit > 0 & t_edge > t_sweep_from
  meas tran t_bottom when v($probe_line)=$&load_bottom_v fall=1 from=$&t_sweep_from
  if t_bottom > t_sweep_from
    let bottom_headroom = -1
    meas tran bottom_headroom find headroom at=$&t_bottom
    let load_margin_mv = 1000*bottom_headroom
    let margin_ok = 1
  else
    echo "load margin: the replica's sweep did not reach the lowest signal level"
  end
end

* anti-eclipse floor, the highest reset read of the floor rows
* ngspice cannot index a vector of length one, so a single floor row reads as row -1 and
* fails. Name at least two.
let floor_fit = 0
if rows_ok > 0 & spread > 0
  let floor_fit = 1
  let k = 0
  while k < length(floor_rows)
    let row = -1
    let row = floor_rows[k]
    if row ge 0 & row < nrows
      if kinds[row] <> 2
        let floor_fit = 0
        echo "floor gap: row $&row is not an over-range row"
      end
      if col_rst[row] > floor_v
        let floor_v = col_rst[row]
      end
    else
      let floor_fit = 0
      echo "floor gap: no row $&row"
    end
    let k = k + 1
  end
end

* lowest in-range reset level
let normal_v = 1e3
if floor_fit > 0
  let k = 0
  while k < nrows
    if kinds[k] = 1 & col_rst[k] < normal_v
      let normal_v = col_rst[k]
    end
    let k = k + 1
  end
  if normal_v > 1e2
    let floor_fit = 0
    echo "floor gap: no in-range row"
  end
end
if floor_fit > 0
  let floor_gap_mv = 1000*(normal_v - spread - floor_v)
  let floor_ok = 1
end
.endc
