* jelcol OTA loop gain in amplify at gain 1 and 4 and in amplifier reset, loop broken at the OTA gate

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

* phase lines, amplify at gain 1 to start, each state set with alter
vclamp clamp_s 0 {vdd}
vclampb clampb_s 0 0
vxfer xfer_s 0 {vdd}
vxferb xferb_s 0 0
vaz az_s 0 0
vazf azf_s 0 0
vazfb azfb_s 0 {vdd}
vampf ampf_s 0 {vdd}
vampfb ampfb_s 0 0
vg4 g4_s 0 0
vg4b g4b_s 0 {vdd}
rclamp clamp_s clamp 1k
rclampb clampb_s clampb 1k
rxfer xfer_s xfer 1k
rxferb xferb_s xferb 1k
raz az_s az 1k
razf azf_s azf 1k
razfb azfb_s azfb 1k
rampf ampf_s ampf 1k
rampfb ampfb_s ampfb 1k
rg4 g4_s g4 1k
rg4b g4b_s g4b 1k

xbias ibias vbn vbnc vbncl vbp vbpc vae vdda vssa jelcol_bias
xsampler col b vm clamp clampb xfer xferb vdda vssa jelcol_sampler
xarray b x_net out vamp az azf azfb ampf ampfb g4 g4b vdda vssa jelcol_array
xota x_ota vamp out vbp vbpc vbn vbnc vdda vssa jelcol_ota
cbus out 0 1p

* loop probe between the array's X and the OTA gate
* The reset switch stays on the array side, so in amplifier reset it is inside the loop.
* The 10 Gohm path stands in for the reset switch at DC only in amplify, so X sits where the
* amplifier reset leaves it. Its corner with C_f is near 100 Hz, far below crossover.
* A 1 Tohm path left the operating point to ngspice's transient fallback.
rdc out x_net 1e10
vprobe x_net x_ota dc 0 ac 0
iprobe 0 x_net dc 0 ac 0

.control
set num_threads=1

* amplify at gain 1, re-clamped
op
let logic_level = v(vdda)
set high = "$&logic_level"
alter vprobe acmag = 1
ac dec 40 10 10g
set v_g1 = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 10g
set i_g1 = $curplot
alter iprobe acmag = 0

* amplify at gain 4, re-clamped
alter vg4 dc = $high
alter vg4b dc = 0
op
alter vprobe acmag = 1
ac dec 40 10 10g
set v_g4 = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 10g
set i_g4 = $curplot
alter iprobe acmag = 0

* amplifier reset at gain 1 during the transfer, clamp open
* AZ and AZF on, AMPF off, XFER on, so the reset switch closes the loop from OUT to X.
* The clamp is open as from tick 48 to 52. That gave less margin than the precharge from
* tick 0 to 24 with the clamp closed (58.97 against 60.34 degrees at ss, 3.0 V, 105 C).
alter vg4 dc = 0
alter vg4b dc = $high
alter vampf dc = 0
alter vampfb dc = $high
alter vaz dc = $high
alter vazf dc = $high
alter vazfb dc = 0
alter vclamp dc = 0
alter vclampb dc = $high
op
alter vprobe acmag = 1
ac dec 40 10 10g
set v_reset = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 10g
set i_reset = $curplot
alter iprobe acmag = 0

* amplifier reset at gain 4, the same loop with the gain-1 units shorted
alter vg4 dc = $high
alter vg4b dc = 0
op
alter vprobe acmag = 1
ac dec 40 10 10g
set v_reset4 = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 10g
set i_reset4 = $curplot
alter iprobe acmag = 0

* margins, after every analysis
* The reset loop prints its margin at both gains under one name, so its row holds both.

set tian_v = $v_g1
set tian_i = $i_g1
source $ROOT/benches/phase_margin.ctl
if pm_ok > 0
  let fc_mhz = fc/1e6
  echo "pm_g1_deg = $&pm"
  echo "crossover_g1_mhz = $&fc_mhz"
  echo "loop_gain_10k_g1_db = $&dc_db"
else
  echo "stability: the gain-1 loop has no 0 dB crossing or no negative feedback"
end

set tian_v = $v_g4
set tian_i = $i_g4
source $ROOT/benches/phase_margin.ctl
if pm_ok > 0
  let fc_mhz = fc/1e6
  echo "pm_g4_deg = $&pm"
  echo "crossover_g4_mhz = $&fc_mhz"
  echo "loop_gain_10k_g4_db = $&dc_db"
else
  echo "stability: the gain-4 loop has no 0 dB crossing or no negative feedback"
end

set tian_v = $v_reset
set tian_i = $i_reset
source $ROOT/benches/phase_margin.ctl
if pm_ok > 0
  let fc_mhz = fc/1e6
  echo "pm_reset_deg = $&pm"
  echo "crossover_reset_mhz = $&fc_mhz"
  echo "loop_gain_10k_reset_db = $&dc_db"
else
  echo "stability: the reset loop has no 0 dB crossing or no negative feedback"
end

set tian_v = $v_reset4
set tian_i = $i_reset4
source $ROOT/benches/phase_margin.ctl
if pm_ok > 0
  let fc_mhz = fc/1e6
  echo "pm_reset_deg = $&pm"
  echo "crossover_reset4_mhz = $&fc_mhz"
  echo "loop_gain_10k_reset4_db = $&dc_db"
else
  echo "stability: the reset loop at gain 4 has no 0 dB crossing or no negative feedback"
end
.endc
.end
