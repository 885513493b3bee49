jelcol column linearity at gain 1, ten levels from 0.1 to 1.0 V
.include $ROOT/benches/column_harness.inc

* rows: flush, then column swings of 0.1 to 1.0 V in steps of 0.1 V
* The light levels carry a small offset because the dark row itself reads about 10 mV low.
vlight light 0 PWL(0 0
+ {tt(0,52)} 0 {tt(0,52)+1n} {0.115*i_sat}
+ {tt(1,32)} {0.115*i_sat} {tt(1,32)+1n} 0
+ {tt(1,52)} 0 {tt(1,52)+1n} {0.215*i_sat}
+ {tt(2,32)} {0.215*i_sat} {tt(2,32)+1n} 0
+ {tt(2,52)} 0 {tt(2,52)+1n} {0.315*i_sat}
+ {tt(3,32)} {0.315*i_sat} {tt(3,32)+1n} 0
+ {tt(3,52)} 0 {tt(3,52)+1n} {0.415*i_sat}
+ {tt(4,32)} {0.415*i_sat} {tt(4,32)+1n} 0
+ {tt(4,52)} 0 {tt(4,52)+1n} {0.515*i_sat}
+ {tt(5,32)} {0.515*i_sat} {tt(5,32)+1n} 0
+ {tt(5,52)} 0 {tt(5,52)+1n} {0.615*i_sat}
+ {tt(6,32)} {0.615*i_sat} {tt(6,32)+1n} 0
+ {tt(6,52)} 0 {tt(6,52)+1n} {0.715*i_sat}
+ {tt(7,32)} {0.715*i_sat} {tt(7,32)+1n} 0
+ {tt(7,52)} 0 {tt(7,52)+1n} {0.815*i_sat}
+ {tt(8,32)} {0.815*i_sat} {tt(8,32)+1n} 0
+ {tt(8,52)} 0 {tt(8,52)+1n} {0.915*i_sat}
+ {tt(9,32)} {0.915*i_sat} {tt(9,32)+1n} 0
+ {tt(9,52)} 0 {tt(9,52)+1n} {1.015*i_sat}
+ {tt(10,32)} {1.015*i_sat} {tt(10,32)+1n} 0)

vgain gain_s 0 0

.control
save v(vdda) v(col) v(out) v(vamp) v(valid) v(xcol.clamp_h) v(xcol.az_h)
tran 1n 46.7u 0 10n

let nrows = 11
let t_first = 1.9u
let first_row = 1
let full_scale = 1.0
source $ROOT/benches/column_rows.ctl
if rows_ok > 0
  source $ROOT/benches/inl.ctl
  let swing_lo = vecmin(xs)
  let swing_hi = vecmax(xs)
  echo "swing_lo_v = $&swing_lo"
  echo "swing_hi_v = $&swing_hi"
  echo "inl_g1_pct = $&inl_pct"
end
.endc
.end
