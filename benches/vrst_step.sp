jelcol column, VRST steps between a row's exposure start and its own reset
.include $ROOT/benches/column_harness.inc

* rows: dark g4, mid-scale g1, dark g4, mid-scale g1, dark g4
* VRST rises by vrst_step during the second dark row's exposure and falls back after that
* row's output is read, during the second mid-scale row's exposure. The third dark row and
* the first mid-scale row are the references, read by the same pixel and core with the same
* mismatch and after the same kind of row. The first dark row only sets that history.
* d_cosim does not start again after a reset, so the references share the stepped transient.
.param vrst_step=0.02 vrst_edge=20n

vlight light 0 PWL(0 0
+ {tt(0,70)} 0 {tt(0,70)+1n} {0.5*i_row}
+ {tt(1,20)} {0.5*i_row} {tt(1,20)+1n} 0
+ {tt(2,70)} 0 {tt(2,70)+1n} {0.5*i_row}
+ {tt(3,20)} {0.5*i_row} {tt(3,20)+1n} 0)

* gain4 set half a row ahead of each start
vgain gain_s 0 PWL(0 {vddl}
+ {t0+0.5*trow} {vddl} {t0+0.5*trow+2n} 0
+ {t0+1.5*trow} 0 {t0+1.5*trow+2n} {vddl}
+ {t0+2.5*trow} {vddl} {t0+2.5*trow+2n} 0
+ {t0+3.5*trow} 0 {t0+3.5*trow+2n} {vddl})

* VRST steps by a current into the reset drain's 100 ohm source impedance
istep 0 vrst PWL(0 0
+ {tt(2,15)} 0 {tt(2,15)+vrst_edge} {vrst_step/100}
+ {tt(2,72)} {vrst_step/100} {tt(2,72)+vrst_edge} 0)

.csparam t_up={tt(2,15)}
.csparam t_down={tt(2,72)}
.csparam t_down_end={tt(2,72)+vrst_edge}
.csparam step_v={vrst_step}
.csparam t_stop={t0+4*trow+lat+70*tk}

.control
save v(vdda) v(col) v(out) v(vamp) v(valid) v(xcol.clamp_h) v(xcol.az_h) v(vrst)
tran 1n $&t_stop 0 10n

let nrows = 5
let t_first = 1.1u
source $ROOT/benches/column_rows.ctl

source $ROOT/benches/vrst_gain.ctl
.endc
.end
