jelcol column gain, two levels in each gain setting
.include $ROOT/benches/column_harness.inc

* rows: 0.2 V g1, 0.8 V g1, 0.05 V g4, 0.2 V g4

vlight light 0 PWL(0 0
+ {tt(0,first_release)} 0 {tt(0,first_release)+1n} {0.2*i_first}
+ {tt(0,20)} {0.2*i_first} {tt(0,20)+1n} 0
+ {tt(0,70)} 0 {tt(0,70)+1n} {0.8*i_row}
+ {tt(1,20)} {0.8*i_row} {tt(1,20)+1n} 0
+ {tt(1,70)} 0 {tt(1,70)+1n} {0.05*i_row}
+ {tt(2,20)} {0.05*i_row} {tt(2,20)+1n} 0
+ {tt(2,70)} 0 {tt(2,70)+1n} {0.2*i_row}
+ {tt(3,20)} {0.2*i_row} {tt(3,20)+1n} 0)

vgain gain_s 0 PWL(0 0
+ {t0+1.5*trow} 0 {t0+1.5*trow+2n} {vddl})

.control
save v(vdda) v(col) v(out) v(vamp) v(valid) v(xcol.clamp_h) v(xcol.az_h)
tran 1n 17.0u 0 10n

let nrows = 4
let t_first = 1.1u
source $ROOT/benches/column_rows.ctl
if rows_ok > 0
  let row_lo = 0
  let row_hi = 1
  source $ROOT/benches/two_level_gain.ctl
  let gain_g1 = gain_two
  let row_lo = 2
  let row_hi = 3
  source $ROOT/benches/two_level_gain.ctl
  let gain_g4 = gain_two
  echo "gain_g1 = $&gain_g1"
  echo "gain_g4 = $&gain_g4"
end
.endc
.end
