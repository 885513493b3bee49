jelcol column readout from zero supplies, nine rows
.include $ROOT/benches/column_harness.inc

* rows: flush, dark g4, full g1, saturated g1, eclipse g1, eclipse g4, saturated g4, dark g4, mid g4
* The saturated row at gain 4 reads its reset level in the dark, so the dark row after it
* starts from a clean photodiode and shows only what the clipped read left in the core.
vlight light 0 PWL(0 0
+ {tt(1,52)} 0 {tt(1,52)+1n} {0.95*i_sat}
+ {tt(2,32)} {0.95*i_sat} {tt(2,32)+1n} 0
+ {tt(2,52)} 0 {tt(2,52)+1n} {10*i_sat}
+ {tt(3,52)} {10*i_sat} {tt(3,52)+1n} {1000*i_sat}
+ {tt(5,52)} {1000*i_sat} {tt(5,52)+1n} {10*i_sat}
+ {tt(6,32)} {10*i_sat} {tt(6,32)+1n} 0
+ {tt(7,52)} 0 {tt(7,52)+1n} {0.125*i_sat}
+ {tt(8,32)} {0.125*i_sat} {tt(8,32)+1n} 0)

* gain4 set half a row ahead of each start
vgain gain_s 0 PWL(0 {vddl}
+ {t0+1.5*trow} {vddl} {t0+1.5*trow+2n} 0
+ {t0+4.5*trow} 0 {t0+4.5*trow+2n} {vddl})

.control
save v(vdda) v(col) v(out) v(vamp) v(valid) v(xcol.clamp_h) v(xcol.az_h) i(vdda_src)
tran 1n 38.6u 0 10n
wrdata column_waves.txt v(col) v(out) v(valid)

let nrows = 9
let t_first = 1.9u
compose gains values 4 4 1 1 1 4 4 4 4
compose kinds values 0 1 1 2 2 2 2 1 1
let full_scale = 1.0
source $ROOT/benches/column_rows.ctl
source $ROOT/benches/readout_error.ctl

* supply current over rows 1 to 8
if rows_ok > 0
  let t_from = t_sig[1] - 30*50n
  let t_to = t_sig[8] + 50*50n
  meas tran idd avg i(vdda_src) from=$&t_from to=$&t_to
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
