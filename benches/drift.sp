* jelcol pixel and load, dark level drift from the next row to a late read after reset

* Row timing as the sequencer's: SEL from tick 0 to 69, RST from 32 to 42, AE from 32 to 52.
* The pixel is read again one row later (tick 30, 3.4 us after reset) and t_late after the
* reset ends, each time 1.5 us after SEL, and sits unselected in between, as it does in the array.
.param tk=50n t1=2u t_ramp=1u ibias=5u cpd=10f vrst_drop=0.36 rstb_rise=2n

* late read and the largest time step in the idle stretch before it
.param t_late=1m t_step=0.2u
.csparam t_late_read={t1+42*tk+t_late}
.csparam t_stop={t1+42*tk+t_late+0.1u}
.csparam t_step_max={t_step}

* The reset kick is about 2 fC on PD, which the default charge tolerance (10 fC) and trtol
* leave unchecked, so the drift moved by up to 1 mV with the largest time step. With these
* two it agrees within 0.01 mV from 20 ns to 10 us steps.
.option chgtol=1e-16 trtol=1

* supplies and references
vdda_src vdda_s 0 PWL(0 0 {t_ramp} {vdd})
rdda vdda_s vdda 0.5
vreset_drain vdrain_s 0 PWL(0 0 {t_ramp} {vdd-vrst_drop})
rreset_drain vdrain_s vrst 100
vvm_src vm_s 0 PWL(0 0 {t_ramp} 1.0)
rvm vm_s vm 100
ibias_src vdda ibias PWL(0 0 {t_ramp} {ibias})

* row and floor lines, VDDA levels after the level shifters
vsel_src sel_s 0 PWL(0 0 {t1} 0 {t1+2n} {vdd} {t1+69*tk} {vdd} {t1+69*tk+2n} 0
+ {t1+80*tk} 0 {t1+80*tk+2n} {vdd} {t1+149*tk} {vdd} {t1+149*tk+2n} 0
+ {t1+42*tk+t_late-30*tk} 0 {t1+42*tk+t_late-30*tk+2n} {vdd} {t1+42*tk+t_late+39*tk} {vdd} {t1+42*tk+t_late+39*tk+2n} 0)
rsel sel_s sel 1k
* rstb_rise sets the reset PMOS's off edge, which decides how much channel charge lands on PD
vrstb_src rstb_s 0 PWL(0 0 {t_ramp} {vdd} {t1+32*tk} {vdd} {t1+32*tk+2n} 0 {t1+42*tk} 0 {t1+42*tk+rstb_rise} {vdd})
rrstb rstb_s rstb 1k
vae_src ae_s 0 PWL(0 0 {t1+32*tk} 0 {t1+32*tk+2n} {vdd} {t1+52*tk} {vdd} {t1+52*tk+2n} 0)
rae ae_s ae 1k
vaeb_src aeb_s 0 PWL(0 0 {t_ramp} {vdd} {t1+32*tk} {vdd} {t1+32*tk+2n} 0 {t1+52*tk} 0 {t1+52*tk+2n} {vdd})
raeb aeb_s aeb 1k
xwsel sel 0 jelcol_wire c=100f
xwrstb rstb 0 jelcol_wire c=100f
xwae ae 0 jelcol_wire c=50f
xwaeb aeb 0 jelcol_wire c=50f

xbias ibias vbn vbnc vbncl vbp vbpc vae vdda 0 jelcol_bias
xpixel pd col rstb sel vrst vdda 0 jelcol_pixel
xload col vbn vbncl vae ae aeb vdda 0 jelcol_load

* dark photodiode, column line and the sampling capacitor clamped to VM
cpd pd 0 {cpd}
ccol col 0 2p
xcs a col cap_cmim w=24.4u l=24.4u
rclamp vm a 1k

.control
save v(col) v(pd)
* Steps up to t_step through the idle stretch; the reads sit 1.5 us after SEL edges,
* which the time step follows.
tran 1n $&t_stop 0 $&t_step_max

let t_reset_read = 4.6u
let t_next_row = 7.5u
let col_reset = -1
let col_next = -1
let col_late = -1
meas tran col_reset find v(col) at=$&t_reset_read
meas tran col_next find v(col) at=$&t_next_row
meas tran col_late find v(col) at=$&t_late_read
if col_reset > 0 & col_next > 0 & col_late > 0
  let drift_signed = 1000*(col_late - col_next)
  let drift = abs(drift_signed)
  echo "col_reset_v = $&col_reset"
  echo "dark_drift_signed_mv = $&drift_signed"
  echo "dark_drift_mv = $&drift"
else
  echo "drift: a column level was not measured"
end

* PD step as the reset PMOS turns off, from late in the reset pulse to the reset read
let t_reset_on = 4.05u
let pd_on = -1
let pd_off = -1
meas tran pd_on find v(pd) at=$&t_reset_on
meas tran pd_off find v(pd) at=$&t_reset_read
if pd_on > 0 & pd_off > 0
  let kick = 1000*(pd_off - pd_on)
  echo "pd_kick_mv = $&kick"
end
.endc
.end
