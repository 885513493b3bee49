* jelcol core settling, full-scale step at gain 4 into the bus

.param tick=50n trow=300n edge=2n
.param col_reset={vdd-1.4} col_signal={vdd-1.65}

* supplies and references
vdd vdda 0 {vdd}
vss vssa 0 0
ibias vdda ibias 5u
vvm vm_src 0 1.0
rvm vm_src vm 200
vvamp vamp_src 0 1.1
rvamp vamp_src vamp 200
xwvm vm vssa jelcol_wire c=20f
xwvamp vamp vssa jelcol_wire c=20f

* column line, pixel follower behind its output resistance
vcol col_src 0 pwl(0 {col_signal} {trow+32*tick} {col_signal} {trow+32*tick+edge} {col_reset})
rcol col_src col 10k
ccol col 0 2p

* phase lines after the level shifters
vclamp clamp_src 0 pwl(0 {vdd} {trow+30*tick} {vdd} {trow+30*tick+edge} 0 {trow+56*tick} 0 {trow+56*tick+edge} {vdd})
vclampb clampb_src 0 pwl(0 0 {trow+30*tick} 0 {trow+30*tick+edge} {vdd} {trow+56*tick} {vdd} {trow+56*tick+edge} 0)
vxfer xfer_src 0 pwl(0 {vdd} {trow+24*tick} {vdd} {trow+24*tick+edge} 0 {trow+48*tick} 0 {trow+48*tick+edge} {vdd})
vxferb xferb_src 0 pwl(0 0 {trow+24*tick} 0 {trow+24*tick+edge} {vdd} {trow+48*tick} {vdd} {trow+48*tick+edge} 0)
vaz az_src 0 pwl(0 {vdd} {trow+52*tick} {vdd} {trow+52*tick+edge} 0 {trow+69*tick} 0 {trow+69*tick+edge} {vdd})
vazf azf_src 0 pwl(0 {vdd} {trow+53*tick} {vdd} {trow+53*tick+edge} 0 {trow+69*tick} 0 {trow+69*tick+edge} {vdd})
vazfb azfb_src 0 pwl(0 0 {trow+53*tick} 0 {trow+53*tick+edge} {vdd} {trow+69*tick} {vdd} {trow+69*tick+edge} 0)
vampf ampf_src 0 pwl(0 0 {trow+54*tick} 0 {trow+54*tick+edge} {vdd} {trow+68*tick} {vdd} {trow+68*tick+edge} 0)
vampfb ampfb_src 0 pwl(0 {vdd} {trow+54*tick} {vdd} {trow+54*tick+edge} 0 {trow+68*tick} 0 {trow+68*tick+edge} {vdd})
vg4 g4_src 0 {vdd}
vg4b g4b_src 0 0
rclamp clamp_src clamp 2k
rclampb clampb_src clampb 2k
rxfer xfer_src xfer 2k
rxferb xferb_src xferb 2k
raz az_src az 2k
razf azf_src azf 2k
razfb azfb_src azfb 2k
rampf ampf_src ampf 2k
rampfb ampfb_src ampfb 2k
rg4 g4_src g4 2k
rg4b g4b_src g4b 2k
xwclamp clamp vssa jelcol_wire c=20f
xwclampb clampb vssa jelcol_wire c=20f
xwxfer xfer vssa jelcol_wire c=20f
xwxferb xferb vssa jelcol_wire c=20f
xwaz az vssa jelcol_wire c=20f
xwazf azf vssa jelcol_wire c=20f
xwazfb azfb vssa jelcol_wire c=20f
xwampf ampf vssa jelcol_wire c=20f
xwampfb ampfb vssa jelcol_wire c=20f

xbias ibias vbn vbnc vbncl vbp vbpc vae vdda vssa jelcol_bias
xcore col out vm vamp clamp clampb xfer xferb az azf azfb ampf ampfb g4 g4b
+ vbp vbpc vbn vbnc vdda vssa jelcol_core
cbus out 0 1p

.include $ROOT/spice/jelcol_core.spice

.control
set num_threads=1
save v(out) v(clamp) v(vdda)
tran 0.1n 3.75u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata settling_out.txt v(out) v(clamp)

let t_from = 300n + 56*50n
let t_to = 300n + 68*50n - 1n
source $ROOT/benches/settling.ctl
if settle_ok > 0
  echo "settle_g4_ns = $&settle_ns"
  echo "out_step_g4_v = $&step"
else
  echo "settling: no clamp edge, no output level or no settling in the window"
end
.endc
.end
