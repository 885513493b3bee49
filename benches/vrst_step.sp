jelcol column, VRST steps between a row's exposure start and its own reset
.include $ROOT/benches/column_harness.inc

* rows: flush, dark g4, mid-scale g1, the same two again with VRST steps
* VRST rises by vrst_step during the second dark row's exposure and falls back after that
* row's output is read, during the second mid-scale row's exposure. The first pair is the
* reference, read by the same pixel and core with the same mismatch.
* d_cosim does not start again after a reset, so both pairs share one transient.
.param vrst_step=0.02 vrst_edge=20n first=1
.param i_row={i_sat*59/41}

vlight light 0 PWL(0 0
+ {tt(first,70)} 0 {tt(first,70)+1n} {0.5*i_row}
+ {tt(first+1,32)} {0.5*i_row} {tt(first+1,32)+1n} 0
+ {tt(first+2,70)} 0 {tt(first+2,70)+1n} {0.5*i_row}
+ {tt(first+3,32)} {0.5*i_row} {tt(first+3,32)+1n} 0)

* gain4 set half a row ahead of each start
vgain gain_s 0 PWL(0 {vddl}
+ {t0+(first+0.5)*trow} {vddl} {t0+(first+0.5)*trow+2n} 0
+ {t0+(first+1.5)*trow} 0 {t0+(first+1.5)*trow+2n} {vddl}
+ {t0+(first+2.5)*trow} {vddl} {t0+(first+2.5)*trow+2n} 0)

* VRST steps by a current into the reset drain's 100 ohm source impedance
istep 0 vrst PWL(0 0
+ {tt(first+2,15)} 0 {tt(first+2,15)+vrst_edge} {vrst_step/100}
+ {tt(first+2,72)} {vrst_step/100} {tt(first+2,72)+vrst_edge} 0)

.csparam t_up={tt(first+2,15)}
.csparam t_down={tt(first+2,72)}
.csparam t_down_end={tt(first+2,72)+vrst_edge}
.csparam step_v={vrst_step}
.csparam t_stop={t0+(first+3)*trow+lat+70*tk}
.csparam rows={first+4}

.control
save v(vdda) v(col) v(out) v(vamp) v(valid) v(xcol.clamp_h) v(xcol.az_h) v(vrst)
tran 1n $&t_stop 0 10n

let nrows = rows
let t_first = 1.1u
source $ROOT/benches/column_rows.ctl

* VRST just before each edge and after the second
let vrst_before = -1
let vrst_up = -1
let vrst_after = -1
let t_probe_before = t_up - 0.1u
let t_probe_up = t_down - 0.1u
let t_probe_after = t_down_end + 0.1u
meas tran vrst_before find v(vrst) at=$&t_probe_before
meas tran vrst_up find v(vrst) at=$&t_probe_up
meas tran vrst_after find v(vrst) at=$&t_probe_after
let step_up = vrst_up - vrst_before
let step_down = vrst_after - vrst_up
let step_ok = 1
if abs(step_up - step_v) > 0.05*abs(step_v) | abs(step_down + step_v) > 0.05*abs(step_v)
  let step_ok = 0
  echo "vrst_step: VRST did not step by $&step_v V (up $&step_up, down $&step_down)"
end

if rows_ok > 0 & step_ok > 0
  let dark = rows - 4
  let mid = rows - 3
  let dark_step = rows - 2
  let mid_step = rows - 1
  let dark_ref_mv = 1000*out_rel[dark]
  let mid_ref_v = out_rel[mid]
  let vrst_gain_g4 = (out_rel[dark_step] - out_rel[dark])/step_up
  let vrst_gain_g1 = (out_rel[mid_step] - out_rel[mid])/step_down
  echo "dark_ref_mv = $&dark_ref_mv"
  echo "mid_ref_v = $&mid_ref_v"
  echo "vrst_gain_g4 = $&vrst_gain_g4"
  echo "vrst_gain_g1 = $&vrst_gain_g1"
end
.endc
.end
