* jelcol core alone, settling of a full-scale step at gain 4 into the bus

.param tick=50n trow=300n edge=2n
.param col_reset={vdd-1.4} col_signal={vdd-1.65}

* supplies and references
vdd vdda 0 {vdd}
vss vssa 0 0
vvm vm_src 0 1.0
rvm vm_src vm 200
vvamp vamp_src 0 1.1
rvamp vamp_src vamp 200
cvm vm 0 20f
cvamp vamp 0 20f

* bias lines from the output devices of the bias block, fed by bench currents
ivbp vbp 0 5u
xmp1 vbp vbp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 m=1
ivbpc vbpc 0 2.5u
xmp2 vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=4u ng=1 m=1
ivbn vdda vbn 5u
xmn1 vbn vbnc nb vssa sg13_hv_nmos w=4u l=0.5u ng=1 m=1
xmn2 nb vbn vssa vssa sg13_hv_nmos w=4u l=2u ng=1 m=1
ivbnc vdda vbnc 2.5u
xmn3 vbnc vbnc vssa vssa sg13_hv_nmos w=1u l=7u ng=1 m=1
cvbp vbp 0 20f
cvbpc vbpc 0 20f
cvbn vbn 0 20f
cvbnc vbnc 0 20f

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
cclamp clamp 0 20f
cclampb clampb 0 20f
cxfer xfer 0 20f
cxferb xferb 0 20f
caz az 0 20f
cazf azf 0 20f
cazfb azfb 0 20f
campf ampf 0 20f
campfb ampfb 0 20f

xcore col out vm vamp clamp clampb xfer xferb az azf azfb ampf ampfb g4 g4b
+ vbp vbpc vbn vbnc vdda vssa jelcol_core
cbus out 0 1p

.control
set num_threads=1
save v(out) v(clamp) v(vdda)
tran 0.1n 3.75u 0 0.2n

let half = v(vdda)[0]/2
let t56 = 300n + 56*50n
let t68 = 300n + 68*50n - 1n
let t_edge = -1
let out_start = -1
let out_final = -1
meas tran t_edge when v(clamp)=$&half rise=1 from=$&t56 to=$&t68
meas tran out_start find v(out) at=$&t56
meas tran out_final find v(out) at=$&t68
* The band is 0.1 % of the output step, which is tighter than 0.1 % of the final level.
let step = out_final - out_start
let band = abs(step)*1e-3
let err = abs(v(out) - out_final)
let t_settle = -1
meas tran t_settle when err=$&band cross=last from=$&t_edge to=$&t68
let settle_ns = (t_settle - t_edge)*1e9
if t_edge > 0
  if t_settle > t_edge
    echo "settle_g4_ns = $&settle_ns"
    echo "out_step_g4_v = $&step"
  end
end
.endc
.end
