jelcol column linearity at gain 1, levels past both ends of 0.1 to 1.0 V
.include $ROOT/benches/column_harness.inc

* rows: ten levels from below 0.1 V to above 1.0 V of column swing
* The swing per unit of light is about 8 % lower at slow and 8 % higher at fast, so the levels
* reach past both ends of the span at every corner, and 0.91, 0.99 and 1.07 put a row just
* under 1.0 V at fast, typical and slow in turn.

vlight light 0 PWL(0 0
+ {tt(0,first_release)} 0 {tt(0,first_release)+1n} {0.05*i_first}
+ {tt(0,20)} {0.05*i_first} {tt(0,20)+1n} 0
+ {tt(0,70)} 0 {tt(0,70)+1n} {0.13*i_row}
+ {tt(1,20)} {0.13*i_row} {tt(1,20)+1n} 0
+ {tt(1,70)} 0 {tt(1,70)+1n} {0.3*i_row}
+ {tt(2,20)} {0.3*i_row} {tt(2,20)+1n} 0
+ {tt(2,70)} 0 {tt(2,70)+1n} {0.5*i_row}
+ {tt(3,20)} {0.5*i_row} {tt(3,20)+1n} 0
+ {tt(3,70)} 0 {tt(3,70)+1n} {0.7*i_row}
+ {tt(4,20)} {0.7*i_row} {tt(4,20)+1n} 0
+ {tt(4,70)} 0 {tt(4,70)+1n} {0.84*i_row}
+ {tt(5,20)} {0.84*i_row} {tt(5,20)+1n} 0
+ {tt(5,70)} 0 {tt(5,70)+1n} {0.91*i_row}
+ {tt(6,20)} {0.91*i_row} {tt(6,20)+1n} 0
+ {tt(6,70)} 0 {tt(6,70)+1n} {0.99*i_row}
+ {tt(7,20)} {0.99*i_row} {tt(7,20)+1n} 0
+ {tt(7,70)} 0 {tt(7,70)+1n} {1.07*i_row}
+ {tt(8,20)} {1.07*i_row} {tt(8,20)+1n} 0
+ {tt(8,70)} 0 {tt(8,70)+1n} {1.16*i_row}
+ {tt(9,20)} {1.16*i_row} {tt(9,20)+1n} 0)

vgain gain_s 0 0

.control
save v(vdda) v(col) v(out) v(vamp) v(valid) v(xcol.clamp_h) v(xcol.az_h)
tran 1n 41.3u 0 10n

let nrows = 10
let t_first = 1.1u
let first_row = 0
let full_scale = 1.0
source $ROOT/benches/column_rows.ctl
if rows_ok > 0
  let k = first_row
  while k < nrows
    let row_swing = swing[k]
    echo "swing_v_row$&k = $&row_swing"
    let k = k + 1
  end
  let span_lo = 0.1
  let span_hi = 1.0
  source $ROOT/benches/inl.ctl
  if inl_ok > 0
    let swing_lo = vecmin(xs)
    let swing_hi = vecmax(xs)
    echo "fitted_rows = $&n_fit"
    echo "swing_lo_v = $&swing_lo"
    echo "swing_hi_v = $&swing_hi"
    echo "inl_g1_pct = $&inl_pct"
  else
    echo "linearity: no row at or below $&span_lo V, none at or above $&span_hi V, or too few inside"
  end
end
.endc
.end
