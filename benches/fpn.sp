jelcol column dark output at gain 4, one mismatch sample
.include $ROOT/benches/column_harness.inc

* one dark row, the first after power-up
vlight light 0 0
vgain gain_s 0 {vddl}

.control
save v(vdda) v(col) v(out) v(vamp) v(valid) v(xcol.clamp_h) v(xcol.az_h)
tran 1n 4.8u 0 10n

let nrows = 1
let t_first = 1.1u
source $ROOT/benches/column_rows.ctl
if rows_ok > 0
  let dark_out_mv = 1000*out_rel[0]
  echo "dark_out_mv = $&dark_out_mv"
end
.endc
.end
