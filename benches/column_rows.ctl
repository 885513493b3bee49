* per-row instants and levels of a column run
.control
* needs nrows and t_first; gives swing, col_rst, out_rel, t_sig, t_rst, t_out and rows_ok

* The signal level is read this long before the clamp line crosses half supply, on the flat
* line ahead of the edge. At the crossing the clamp's charge injection is already on the
* column line and moves the read by up to 1.4 mV within a nanosecond.
let t_ahead = 5n

let n_last = length(v(vdda)) - 1
let vdda_end = v(vdda)[n_last]
let half_a = vdda_end/2
let half_l = vecmax(v(valid))/2

* Each vector has one spare element, because ngspice refuses to index a vector of length one.
let t_sig = vector(nrows + 1)*0
let t_rst = vector(nrows + 1)*0
let t_out = vector(nrows + 1)*0
let swing = vector(nrows + 1)*0
let col_rst = vector(nrows + 1)*0
let out_rel = vector(nrows + 1)*0
let rows_ok = 1

let k = 0
while k < nrows
  let kk = k + 1

  * signal sample: clamp opens
  let tm = -1
  meas tran tm when v(xcol.clamp_h)=$&half_a fall=$&kk from=$&t_first
  let t_sig[k] = tm

  * reset sample: amplifier reset opens
  let tm = -1
  meas tran tm when v(xcol.az_h)=$&half_a fall=$&kk from=$&t_first
  let t_rst[k] = tm

  * output read just before the valid window closes
  let tm = -1
  meas tran tm when v(valid)=$&half_l fall=$&kk from=$&t_first
  let t_out[k] = tm - 10n

  if t_sig[k] < 0
    let rows_ok = 0
  end
  if t_rst[k] < 0
    let rows_ok = 0
  end
  if t_out[k] < 0
    let rows_ok = 0
  end
  let k = k + 1
end

* edges in row order, one row at a time
let k = 0
while k < nrows
  if t_rst[k] le t_sig[k]
    let rows_ok = 0
  end
  if t_out[k] le t_rst[k]
    let rows_ok = 0
  end
  if t_out[k] - t_sig[k] gt 3u
    let rows_ok = 0
  end
  if k > 0
    if t_sig[k] le t_out[k-1]
      let rows_ok = 0
    end
  end
  let k = k + 1
end

if rows_ok > 0
  let k = 0
  while k < nrows
    let ts = t_sig[k] - t_ahead
    let tr = t_rst[k]
    let to = t_out[k]
    let c_sig = -999
    let c_rst = -999
    let o_out = -999
    let o_amp = -999
    meas tran c_sig find v(col) at=$&ts
    meas tran c_rst find v(col) at=$&tr
    meas tran o_out find v(out) at=$&to
    meas tran o_amp find v(vamp) at=$&to
    if c_sig < -900 | c_rst < -900 | o_out < -900 | o_amp < -900
      let rows_ok = 0
    end
    let swing[k] = c_rst - c_sig
    let col_rst[k] = c_rst
    let out_rel[k] = o_out - o_amp
    let k = k + 1
  end
  if rows_ok = 0
    echo "column rows: a level could not be read"
  end
else
  echo "column rows: a phase edge is missing or out of order"
end
.endc
