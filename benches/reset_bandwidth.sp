* jelcol pixel in reset, bandwidth from VRST to PD

* Levels of the reset phase: RSTB low, SEL and AE high, column loaded and biased as in a row.
.param ibias=5u cpd=10f vrst_drop=0.36

* supplies and references
vdda vdda 0 {vdd}
vreset_drain vdrain_s 0 {vdd-vrst_drop} ac 1
rreset_drain vdrain_s vrst 100
vvm_src vm_s 0 1.0
rvm vm_s vm 100
ibias_src vdda ibias {ibias}

* phase lines at VDDA levels
vsel_src sel_s 0 {vdd}
rsel sel_s sel 1k
vrstb_src rstb_s 0 0
rrstb rstb_s rstb 1k
vae_src ae_s 0 {vdd}
rae ae_s ae 1k
vaeb_src aeb_s 0 0
raeb aeb_s aeb 1k
xwsel sel 0 jelcol_wire c=100f
xwrstb rstb 0 jelcol_wire c=100f
xwae ae 0 jelcol_wire c=50f
xwaeb aeb 0 jelcol_wire c=50f

xbias ibias vbn vbnc vbncl vbp vbpc vae vdda 0 jelcol_bias
xpixel pd col rstb sel vrst vdda 0 jelcol_pixel
xload col vbn vbncl vae ae aeb vdda 0 jelcol_load

cpd pd 0 {cpd}
ccol col 0 2p
xcs a col cap_cmim w=24.4u l=24.4u
rclamp vm a 1k

.control
op
let pd_v = v(pd)
let vrst_v = v(vrst)
echo "pd_reset_v = $&pd_v"
echo "vrst_v = $&vrst_v"

ac dec 50 1k 100g
let response = v(pd)
source $ROOT/benches/pole_bandwidth.ctl
if pole_ok > 0
  let reset_bw_mhz = pole_bw/1e6
  let reset_noise_bw_mhz = pole_noise_bw/1e6
  let reset_tau_ns = 1e9/(2*pi*pole_bw)
  echo "reset_dc_gain_db = $&pole_dc_db"
  echo "reset_bw_mhz = $&reset_bw_mhz"
  echo "reset_noise_bw_mhz = $&reset_noise_bw_mhz"
  echo "reset_tau_ns = $&reset_tau_ns"
end
.endc
.end
