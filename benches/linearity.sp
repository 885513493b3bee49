jelcol column linearity at gain 1, levels past both ends of 0.1 to 1.0 V
.include $ROOT/benches/column_harness.inc

* rows: flush, then ten levels from below 0.1 V to above 1.0 V of column swing
* The swing per unit of light is about 8 % lower at slow and 8 % higher at fast, so the levels
* reach past both ends of the span at every corner, and 0.91, 0.99 and 1.07 put a row just
* under 1.0 V at fast, typical and slow in turn.

* The light runs from tick 70 of the row before, after SEL is off, so the column line holds
* while the OTA is open between AZ off and AMPF on. That leaves 41 ticks of light before the
* signal sample against the 59 that i_sat was set for, so i_row scales it to keep the swings.
.param i_row={i_sat*59/41}

vlight light 0 PWL(0 0
+ {tt(0,70)} 0 {tt(0,70)+1n} {0.05*i_row}
+ {tt(1,32)} {0.05*i_row} {tt(1,32)+1n} 0
+ {tt(1,70)} 0 {tt(1,70)+1n} {0.13*i_row}
+ {tt(2,32)} {0.13*i_row} {tt(2,32)+1n} 0
+ {tt(2,70)} 0 {tt(2,70)+1n} {0.3*i_row}
+ {tt(3,32)} {0.3*i_row} {tt(3,32)+1n} 0
+ {tt(3,70)} 0 {tt(3,70)+1n} {0.5*i_row}
+ {tt(4,32)} {0.5*i_row} {tt(4,32)+1n} 0
+ {tt(4,70)} 0 {tt(4,70)+1n} {0.7*i_row}
+ {tt(5,32)} {0.7*i_row} {tt(5,32)+1n} 0
+ {tt(5,70)} 0 {tt(5,70)+1n} {0.84*i_row}
+ {tt(6,32)} {0.84*i_row} {tt(6,32)+1n} 0
+ {tt(6,70)} 0 {tt(6,70)+1n} {0.91*i_row}
+ {tt(7,32)} {0.91*i_row} {tt(7,32)+1n} 0
+ {tt(7,70)} 0 {tt(7,70)+1n} {0.99*i_row}
+ {tt(8,32)} {0.99*i_row} {tt(8,32)+1n} 0
+ {tt(8,70)} 0 {tt(8,70)+1n} {1.07*i_row}
+ {tt(9,32)} {1.07*i_row} {tt(9,32)+1n} 0
+ {tt(9,70)} 0 {tt(9,70)+1n} {1.16*i_row}
+ {tt(10,32)} {1.16*i_row} {tt(10,32)+1n} 0)

vgain gain_s 0 0

.control
save v(vdda) v(col) v(out) v(vamp) v(valid) v(xcol.clamp_h) v(xcol.az_h)
tran 1n 45.9u 0 10n

let nrows = 11
let t_first = 1.1u
let first_row = 1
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
