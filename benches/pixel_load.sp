* jelcol_pixel and jelcol_load: reset level, column settling, follower gain and the anti-eclipse floor

.param iref=5u
.param cpd=10f
.param vrst_drop=0.36
.param iph_ramp=4n
.param iph_eclipse=1u

* supplies, with the dark column's load on its own pins
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vdda_load vdda_load 0 {vdd}
Vssa_load vssa_load 0 0
Vreset_drain vrst 0 {vdd-vrst_drop}

* bias from diode-connected copies of the load's unit devices
Ibn vdda vbn {iref}
Xbn vbn vbn vssa vssa sg13_hv_nmos w=4u l=2u
* The cascode diode stands on three bottom copies gated by VBNC, which puts
* the sink's bottom devices near 0.25 V, just in saturation, so the load holds
* its current down to a 0.35 V column line.
Ibnc vdda vbnc {iref}
Xbnc vbnc vbnc bnc1 vssa sg13_hv_nmos w=4u l=0.5u
Xbnc1 bnc1 vbnc bnc2 vssa sg13_hv_nmos w=4u l=2u
Xbnc2 bnc2 vbnc bnc3 vssa sg13_hv_nmos w=4u l=2u
Xbnc3 bnc3 vbnc vssa vssa sg13_hv_nmos w=4u l=2u
Iae vdda vae {2*iref}
Xae vae vae ae_source vssa sg13_hv_nmos w=4u l=0.5u
Vae_source ae_source vssa 1.3

* row lines, shared by both pixels
Vsel sel_drive vssa pwl(0 0 1u 0 1.002u {vdd})
Rsel sel_drive sel 1k
Xsel_line sel vssa jelcol_wire c=100f
Vrst rstb_drive vssa pwl(0 {vdd} 0.2u {vdd} 0.202u 0 0.6u 0 0.602u {vdd} 2.6u {vdd} 2.602u 0 3.1u 0 3.102u {vdd})
Rrst rstb_drive rstb 1k
Xrst_line rstb vssa jelcol_wire c=100f

* anti-eclipse phase pair
Vae_on ae_drive vssa pwl(0 0 2.6u 0 2.602u {vdd} 3.6u {vdd} 3.602u 0)
Rae_on ae_drive ae 1k
Xae_line ae vssa jelcol_wire c=50f
Vae_off aeb_drive vssa pwl(0 {vdd} 2.6u {vdd} 2.602u 0 3.6u 0 3.602u {vdd})
Rae_off aeb_drive aeb 1k
Xaeb_line aeb vssa jelcol_wire c=50f

* sampling node behind the stand-in capacitor
Vvm vm_drive vssa 1.0
Rvm vm_drive a 1k

* photodiodes
* The photocurrent fades as the node nears 0 V, which holds a discharged
* photodiode at 0 V instead of letting the ideal source pull it negative.
Vlight light vssa pwl(0 0 3.8u 0 3.81u 1)
Cpd pd vssa {cpd}
Bph pd vssa i={iph_ramp}*v(light)*tanh(v(pd)/0.03)
Cpd_eclipse pd_eclipse vssa {cpd}
Bph_eclipse pd_eclipse vssa i={iph_eclipse}*tanh(v(pd_eclipse)/0.03)

* dark column, ramped by light after the reset read
Xpixel pd col rstb sel vrst vdda vssa jelcol_pixel
Xload col vbn vbnc vae ae aeb vdda_load vssa_load jelcol_load
Xcol_line col vssa jelcol_wire c=2p
Xsample a col cap_cmim w=24.4u l=24.4u

* column under extreme light
Xpixel_eclipse pd_eclipse col_eclipse rstb sel vrst vdda vssa jelcol_pixel
Xload_eclipse col_eclipse vbn vbnc vae ae aeb vdda vssa jelcol_load
Xcol_line_eclipse col_eclipse vssa jelcol_wire c=2p
Xsample_eclipse a col_eclipse cap_cmim w=24.4u l=24.4u

.control
save v(col) v(pd) v(col_eclipse) v(pd_eclipse) v(vdda) i(vdda_load) i(vssa_load)
tran 1n 7.6u

* rise after select, from the settled tail
meas tran col_settled find v(col) at=2.55u
let tail_start = col_settled - 0.04
let tail_end = col_settled - 0.04*exp(-2)
meas tran t_tail_start when v(col)=$&tail_start rise=1 from=1u
meas tran t_tail_end when v(col)=$&tail_end rise=1 from=1u
let col_tau_ns = (t_tail_end - t_tail_start)/2*1e9

* reset read, 0.5 us after the reset pulse
meas tran col_at_read find v(col) at=3.6u
let col_reset_v = col_at_read
meas tran pd_reset find v(pd) at=3.6u
meas tran col_eclipse_at_read find v(col_eclipse) at=3.6u
let floor_v = col_eclipse_at_read
meas tran pd_eclipse_reset find v(pd_eclipse) at=3.6u
meas tran floor_current avg i(vdda_load) from=3.5u to=3.6u
meas tran load_current avg i(vssa_load) from=3.5u to=3.6u
let floor_off_ua = -floor_current*1e6
let load_ua = load_current*1e6

* follower gain near the reset level
* Take the points 0.05 and 0.15 V below the reset level, where the column line
* has caught up with the slow ramp and trails it by a constant lag.
let col_near = col_reset_v - 0.05
let col_far = col_reset_v - 0.15
meas tran t_near when v(col)=$&col_near fall=1 from=3.8u
meas tran t_far when v(col)=$&col_far fall=1 from=3.8u
meas tran pd_near find v(pd) at=t_near
meas tran pd_far find v(pd) at=t_far
let sf_gain = (col_near - col_far)/(pd_near - pd_far)

* follower linearity over a 0.1 to 1.0 V column swing
let swing_col = vector(10)
let swing_pd = vector(10)
let k = 0
while k lt 10
  let level = col_reset_v - 0.1*(k + 1)
  unlet t_level
  unlet pd_level
  meas tran t_level when v(col)=$&level fall=1 from=3.8u
  meas tran pd_level find v(pd) at=t_level
  let swing_col[k] = level
  let swing_pd[k] = pd_level
  let k = k + 1
end
let pd_mean = mean(swing_pd)
let col_mean = mean(swing_col)
let slope = mean((swing_pd - pd_mean)*(swing_col - col_mean))/mean((swing_pd - pd_mean)^2)
let residual = swing_col - col_mean - slope*(swing_pd - pd_mean)
let sf_inl_pct = vecmax(abs(residual))/1.0*100

echo "col_reset_v = $&col_reset_v"
echo "col_tau_ns = $&col_tau_ns"
echo "sf_gain = $&sf_gain"
echo "sf_inl_pct = $&sf_inl_pct"
echo "floor_v = $&floor_v"
echo "floor_pd_v = $&pd_eclipse_reset"
echo "floor_off_ua = $&floor_off_ua"
echo "load_ua = $&load_ua"
.endc

.end
