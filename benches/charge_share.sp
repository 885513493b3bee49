* jelcol sampler charge sharing onto the input array

.param tstep=2u tstep2=3u edge=2n
.param col_low={vdd-2.4}

* supplies and references
vdd vdda 0 {vdd}
vss vssa 0 0
vvm vm_src 0 1.0
rvm vm_src vm 200
vvamp vamp_src 0 1.1
rvamp vamp_src vamp 200
xwvm vm vssa jelcol_wire c=20f
xwvamp vamp vssa jelcol_wire c=20f

* column line
vcol col_src 0 pwl(0 {col_low} {tstep} {col_low} {tstep+edge} {col_low+0.25} {tstep2} {col_low+0.25} {tstep2+edge} {col_low+1.0})
rcol col_src col 10k
ccol col 0 2p

* clamp opens at 1 us, transfer stays on
vclamp clamp_src 0 pwl(0 {vdd} 1u {vdd} {1u+edge} 0)
vclampb clampb_src 0 pwl(0 0 1u 0 {1u+edge} {vdd})
vhi hi 0 {vdd}
vlo lo 0 0
rclamp clamp_src clamp 2k
rclampb clampb_src clampb 2k
rxfer hi xfer 2k
rxferb lo xferb 2k
xwclamp clamp vssa jelcol_wire c=20f
xwclampb clampb vssa jelcol_wire c=20f

* input array in amplifier reset, X and the output held at VAMP
raz hi az 2k
razf hi azf 2k
razfb lo azfb 2k
rampf lo ampf 2k
rampfb hi ampfb 2k
rg4 hi g4 2k
rg4b lo g4b 2k
rx vamp x 100
rout vamp out 100
cbus out 0 1p

xsampler col b vm clamp clampb xfer xferb vdda vssa jelcol_sampler
xarray b x out vamp az azf azfb ampf ampfb g4 g4b vdda vssa jelcol_array

.control
set num_threads=1
save v(b) v(col)
tran 1n 4u
let b0 = -1
let b1 = -1
let b2 = -1
let c0 = -1
let c1 = -1
let c2 = -1
meas tran b0 find v(b) at=1.9u
meas tran c0 find v(col) at=1.9u
meas tran b1 find v(b) at=2.9u
meas tran c1 find v(col) at=2.9u
meas tran b2 find v(b) at=3.9u
meas tran c2 find v(col) at=3.9u
let k_fs4 = (b1 - b0)/(c1 - c0)
let k_fs1 = (b2 - b0)/(c2 - c0)
if c1 - c0 > 0.2
  echo "k_share = $&k_fs4"
  echo "k_share_1v = $&k_fs1"
end
.endc
.end
