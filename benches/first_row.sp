jelcol first row after power-up against later dark rows at gain 4
.include $ROOT/benches/column_harness.inc

* rows: dark, dark, dark, with no flush row
vlight light 0 0
vgain gain_s 0 {vddl}

.control
save v(vdda) v(col) v(out) v(vamp) v(valid) v(pd) v(xcol.clamp_h) v(xcol.az_h) v(xcol.sel_h) v(xcol.rst_h)
tran 1n 12.95u 0 10n

let nrows = 3
let t_first = 1.1u
source $ROOT/benches/column_rows.ctl

* where the first row's SEL rises and the held RST lets go
let t_sel = -1
let t_release = -1
meas tran t_sel when v(xcol.sel_h)=$&half_a rise=1 from=$&t_first
meas tran t_release when v(xcol.rst_h)=$&half_a fall=1 from=$&t_first
if t_sel < 0 | t_release < 0
  let rows_ok = 0
  echo "first_row: SEL or RST edge of the first row not found"
end

if rows_ok > 0
  let first_sel_us = 1e6*t_sel
  let first_release_us = 1e6*t_release
  echo "first_sel_us = $&first_sel_us"
  echo "first_release_us = $&first_release_us"

  let k = 0
  while k < nrows
    let ts = t_sig[k]
    let pd_sig = -999
    meas tran pd_sig find v(pd) at=$&ts
    let dark_out_mv = 1000*out_rel[k]
    let pd_sig_mv = 1000*pd_sig
    echo "dark_out_mv_$&k = $&dark_out_mv"
    echo "pd_sig_mv_$&k = $&pd_sig_mv"
    let k = k + 1
  end

  let first_row_step_uv = 1e6*(out_rel[0] - out_rel[1])
  echo "first_row_step_uv = $&first_row_step_uv"
end
.endc
.end
