* jelcol OTA loop gain at gain 1, loop broken at X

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

* column line held at a mid level
vcol col_src 0 1.6
rcol col_src col 10k
ccol col 0 2p

* phase lines in the amplify state at gain 1
vhi hi 0 {vdd}
vlo lo 0 0
rclamp hi clamp 1k
rclampb lo clampb 1k
rxfer hi xfer 1k
rxferb lo xferb 1k
raz lo az 1k
razb hi azb 1k
razf lo azf 1k
razfb hi azfb 1k
rampf hi ampf 1k
rampfb lo ampfb 1k
rg4 lo g4 1k
rg4b hi g4b 1k

xbias ibias vbn vbnc vbp vbpc vae vdda vssa jelcol_bias
xsampler col b vm clamp clampb xfer xferb vdda vssa jelcol_sampler
xarray b x_net out vamp az azb azf azfb ampf ampfb g4 g4b vdda vssa jelcol_array
xota x_ota vamp out vbp vbpc vbn vbnc vdda vssa jelcol_ota
cbus out 0 1p

* loop probe at X
* The 10 Gohm path stands in for the reset switch at DC only, so X sits where the
* amplifier reset leaves it. Its corner with C_f is near 100 Hz, far below crossover.
* A 1 Tohm path left the operating point to ngspice's transient fallback.
rdc out x_net 1e10
vprobe x_net x_ota dc 0 ac 0
iprobe 0 x_net dc 0 ac 0

.control
set num_threads=1
op
alter vprobe acmag=1
ac dec 40 10 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g
let loop = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(x_net) - ac1.v(x_net)*ac2.i(vprobe)) + ac1.v(x_net) + ac2.i(vprobe)))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)

let fc = -1
let ph_c = -999
let dc_db = -1
meas ac fc when loop_db=0 fall=1
meas ac ph_c find loop_ph when loop_db=0 fall=1
meas ac dc_db find loop_db at=10k
let pm = 180 + ph_c
let fc_mhz = fc/1e6
if fc > 0
  echo "pm_g1_deg = $&pm"
  echo "crossover_g1_mhz = $&fc_mhz"
  echo "loop_gain_10k_db = $&dc_db"
end
.endc
.end
