jelcol column gain, two levels in each gain setting
.include $ROOT/benches/column_harness.inc

* rows: flush g1, 0.2 V g1, 0.8 V g1, 0.05 V g4, 0.2 V g4

* The light runs from tick 70 of the row before, after SEL is off, so the column line holds
* while the OTA is open between AZ off and AMPF on. That leaves 41 ticks of light before the
* signal sample against the 59 that i_sat was set for, so i_row scales it to keep the swings.
.param i_row={i_sat*59/41}

vlight light 0 PWL(0 0
+ {tt(0,70)} 0 {tt(0,70)+1n} {0.2*i_row}
+ {tt(1,32)} {0.2*i_row} {tt(1,32)+1n} 0
+ {tt(1,70)} 0 {tt(1,70)+1n} {0.8*i_row}
+ {tt(2,32)} {0.8*i_row} {tt(2,32)+1n} 0
+ {tt(2,70)} 0 {tt(2,70)+1n} {0.05*i_row}
+ {tt(3,32)} {0.05*i_row} {tt(3,32)+1n} 0
+ {tt(3,70)} 0 {tt(3,70)+1n} {0.2*i_row}
+ {tt(4,32)} {0.2*i_row} {tt(4,32)+1n} 0)

vgain gain_s 0 PWL(0 0
+ {t0+2.5*trow} 0 {t0+2.5*trow+2n} {vddl})

.control
save v(vdda) v(col) v(out) v(vamp) v(valid) v(xcol.clamp_h) v(xcol.az_h)
tran 1n 21.6u 0 10n

let nrows = 5
let t_first = 1.1u
source $ROOT/benches/column_rows.ctl
if rows_ok > 0
  let row_lo = 1
  let row_hi = 2
  source $ROOT/benches/two_level_gain.ctl
  let gain_g1 = gain_two
  let row_lo = 3
  let row_hi = 4
  source $ROOT/benches/two_level_gain.ctl
  let gain_g4 = gain_two
  echo "gain_g1 = $&gain_g1"
  echo "gain_g4 = $&gain_g4"
end
.endc
.end
