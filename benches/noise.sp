jelcol read noise at gain 4, estimate from .noise of each on-phase and kT/C of each sampled node
.include $ROOT/spice/jelcol_core.spice
.include $ROOT/spice/jelcol_column.spice

.param ibias=5u cpd=10f vrst_drop=0.36

* supplies and references
vdda_src vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddl_src vddl_s 0 {vddl}
rddl vddl_s vddl 0.5
vvm_src vm_s 0 dc 1.0 ac 0
rvm vm_s vm 100
vvamp_src vamp_s 0 1.1
rvamp vamp_s vamp 100
vreset_drain vdrain_s 0 {vdd-vrst_drop}
rreset_drain vdrain_s vrst 100
ibias_src vdda ibias {ibias}

* phase inputs, static, set with alter for each phase
vsel_src sel_s 0 {vddl}
rsel sel_s sel 200
vrst_src rst_s 0 0
rrst rst_s rst 200
vclamp_src clamp_s 0 {vddl}
rclamp clamp_s clamp 200
vxfer_src xfer_s 0 {vddl}
rxfer xfer_s xfer 200
vae_src ae_s 0 0
rae ae_s ae 200
vaz_src az_s 0 {vddl}
raz az_s az 200
vazf_src azf_s 0 {vddl}
razf azf_s azf 200
vampf_src ampf_s 0 0
rampf ampf_s ampf 200
vg4_src g4_s 0 {vddl}
rg4 g4_s g4 200

xcol pd col out vm vamp vrst ibias sel rst clamp xfer ae az azf ampf g4 vddl vdda 0 jelcol_column

* dark photodiode, column line and output bus
cpd pd 0 {cpd}
ccol col 0 2p
cbus out 0 1p

* operating point keepers
* PD, A, B and X float in some phases and have no DC solution there. Each gets a noiseless
* path to the level it holds, so it adds no noise, and its pole (under 4 kHz, C_f on X
* through 1 Gohm being the highest) sits well below the 40 kHz start of every .noise band.
* Hot and fast, 10 Gohm let junction leakage pull the island 130 mV off VM. A 1 Tohm keeper
* left the operating point to gmin stepping, whose fallback transient operating point put
* the column line at 0 V.
* Node A is xsampler.a in the schematic core and xsampler_a in the flat extracted one, and
* the net of the other name is left with its keeper and probe alone. The control section
* takes the probe on the node that the netlist of the run holds.
rkeep_pd pd vrst 10g noisy=0
rkeep_a xcol.xcore.xsampler.a vm 1g noisy=0
rkeep_a_flat xcol.xcore.xsampler_a vm 1g noisy=0
rkeep_b xcol.xcore.b vm 1g noisy=0
rkeep_x xcol.xcore.x out 1g noisy=0

* admittance probes
iprobe_pd 0 pd dc 0 ac 0
iprobe_a 0 xcol.xcore.xsampler.a dc 0 ac 0
iprobe_a_flat 0 xcol.xcore.xsampler_a dc 0 ac 0
iprobe_b 0 xcol.xcore.b dc 0 ac 0
iprobe_x 0 xcol.xcore.x dc 0 ac 0

* output hold for the X admittance
* While it measures the capacitance on X with AZ open, the bench grounds OUT for AC, as
* the OTA does during AZ. Left free, OUT swings with the open-loop gain and the keeper
* current then reads as a capacitance.
chold out 0 1e-18

btemp temp_probe 0 v = temper

.control
* Without more Newton iterations the operating point of .noise stopped at the limit in
* phases where op itself converged.
option itl1=500

* switches and sampled nodes of the core in this run
* The extracted core numbers its devices, so the switches are the transistors whose gate is
* a phase port, found in the netlist that the run is given.
set names_ok = 0
shell python3 $ROOT/benches/noise_devices.py cells.spice noise_devices.ctl --switches jelcol_core xcol.xcore clamp clampb xfer xferb az azf azfb ampf ampfb g4 g4b --switches jelcol_pixel xcol.xpixel rstb --node node_a clamp vm --node node_b xfer node_a --node node_x az out
source noise_devices.ctl
strcmp a_schematic $node_a "xcol.xcore.xsampler.a"
strcmp a_flat $node_a "xcol.xcore.xsampler_a"
strcmp b_other $node_b "xcol.xcore.b"
strcmp x_other $node_x "xcol.xcore.x"
set probe_a = iprobe_a
if $a_flat = 0
  set probe_a = iprobe_a_flat
end

* levels and temperature
op
let logic_level = v(vddl_s)
set high = "$&logic_level"
let temp_k = v(temp_probe) + 273.15
set temp_k = "$&temp_k"
let temp_c = v(temp_probe)
echo "temp_c = $&temp_c"
set ops_ok = 1
if $names_ok = 0 | $a_schematic <> 0 & $a_flat <> 0 | $b_other <> 0 | $x_other <> 0
  set ops_ok = 0
end
set fprobe = 100k

* .noise band
* Noise slower than the 4 us row is common to both samples of a row and cancels in the
* double sampling, so each band starts at 40 kHz, the row rate over 2 pi. It ends at 1 GHz.
* The OTA loop noise on X ends near 300 MHz, and above that the voltage on X is coupling
* from the OTA's internal nodes through the input-pair capacitance, which brings no charge
* onto X, and parasitic thermal noise that the kT/C of X already holds.
set band = "dec 20 40k 1g 1"

* signal read, tick 24 to 30
* C_B is B with XFER open, A held by the clamp and X by AZ.
alter vxfer_src dc = 0
op
if abs(v($node_a) - v(vm)) > 0.05 | abs(v($node_x) - v(vamp)) > 0.05 | v(col) < 0.5
  set ops_ok = 0
end

alter iprobe_b acmag = 1
ac lin 1 $fprobe $fprobe
set c_b_plot = $curplot
alter iprobe_b acmag = 0

noise v(col) vvm_src $band
set col_signal_plot = $curplot

* signal held, tick 30 to 32
* C_A is A with the clamp open, the column line held by the pixel.
alter vclamp_src dc = 0
op
if abs(v($node_a) - v(vm)) > 0.05 | abs(v($node_x) - v(vamp)) > 0.05 | v(col) < 0.5
  set ops_ok = 0
end

alter $probe_a acmag = 1
ac lin 1 $fprobe $fprobe
set c_a_plot = $curplot
alter $probe_a acmag = 0

* reset read, tick 42 to 48
* C_PD is PD with RST open at the reset drain, the follower gate bootstrapped, and the follower
* gain is COL over PD.
alter vae_src dc = $high
op
if abs(v(pd) - v(vrst)) > 0.05 | v(col) < 0.5
  set ops_ok = 0
end

alter iprobe_pd acmag = 1
ac lin 1 $fprobe $fprobe
set c_pd_plot = $curplot
let value = mag(v(col)/v(pd))
set follower_gain = "$&value"

* transfer, tick 48 to 52
* k is B over COL with the island floating and X held, as in the charge-sharing run.
alter vxfer_src dc = $high
op
if abs(v($node_b) - v(vm)) > 0.05 | abs(v($node_x) - v(vamp)) > 0.05 | v(col) < 0.5
  set ops_ok = 0
end

ac lin 1 $fprobe $fprobe
let value = real(v($node_b)/v(col))
set k_share = "$&value"
alter iprobe_pd acmag = 0

noise v(col) vvm_src $band
set col_reset_plot = $curplot

* OTA in unity gain on X, frozen when AZ opens
noise v($node_x) vvm_src $band
set x_az_plot = $curplot

* AZ open, tick 52 to 53
* C_Xeff is X with the island floating, F held by AZF and OUT held.
alter vaz_src dc = 0
alter vae_src dc = 0
alter chold c = 1
op
if abs(v($node_b) - v(vm)) > 0.05 | abs(v($node_x) - v(vamp)) > 0.05 | v(col) < 0.5
  set ops_ok = 0
end

alter iprobe_x acmag = 1
ac lin 1 $fprobe $fprobe
set c_x_plot = $curplot
alter iprobe_x acmag = 0
alter chold c = 1e-18

* amplify before the re-clamp, tick 54 to 56
* C_island is A and B together with the clamp open and X a virtual ground.
alter vazf_src dc = 0
alter vampf_src dc = $high
op
if abs(v($node_b) - v(vm)) > 0.05 | abs(v($node_x) - v(vamp)) > 0.05 | abs(v(out) - v(vamp)) > 0.05
  set ops_ok = 0
end

alter $probe_a acmag = 1
ac lin 1 $fprobe $fprobe
set c_island_plot = $curplot
alter $probe_a acmag = 0

* re-clamp and amplify, tick 56 to 68
alter vclamp_src dc = $high
op
if abs(v($node_b) - v(vm)) > 0.05 | abs(v($node_x) - v(vamp)) > 0.05 | abs(v(out) - v(vamp)) > 0.05
  set ops_ok = 0
end

* C_f from current into X, which flows through C_f alone, and C_in over C_f from OUT over B
alter iprobe_x acmag = 1
ac lin 1 $fprobe $fprobe
set c_f_plot = $curplot
alter iprobe_x acmag = 0

alter vvm_src acmag = 1
ac lin 1 $fprobe $fprobe
let value = -real(v(out)/v($node_b))
set ratio_in_f = "$&value"
alter vvm_src acmag = 0

noise v(out) vvm_src $band
set out_amp_plot = $curplot

* switch and reference noise taken out of each .noise run
* Switches count as kT/C of the nodes they sample, so their .noise comes out, and the
* pixel's reset switch goes with the photodiode term. Only AMPF and the gain switch of those
* are on in amplify, and they add under 25 uV at OUT. The bench's 100 ohm reference
* resistors belong to the references, not the column.
set parts = ( ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell )
set references = ( rvm rvamp )
set noise_runs = ( $col_signal_plot $col_reset_plot $x_az_plot $out_amp_plot )
let n_runs = 4
source $ROOT/benches/switch_noise.ctl

* every analysis made its plot
* An analysis that fails makes no plot, and the values read after it would then come from
* the run before. The deck runs 8 op, 8 ac and 4 noise, and each noise makes two plots.
let plot_count = 0
foreach plot_name $plots
  let plot_count = plot_count + 1
end
if plot_count <> 25
  let runs_ok = 0
end

* capacitances from the admittance runs
* Sourcing a script loads it as a circuit, so this comes after the last analysis. Each value
* is kept as a string, because a vector lives only in the plot where it was made.
set cap_feedback = 0
set cap_plot = $c_a_plot
set cap_node = $node_a
source $ROOT/benches/node_capacitance.ctl
set c_a = "$&node_cap"
set cap_plot = $c_b_plot
set cap_node = $node_b
source $ROOT/benches/node_capacitance.ctl
set c_b = "$&node_cap"
set cap_plot = $c_x_plot
set cap_node = $node_x
source $ROOT/benches/node_capacitance.ctl
set c_x = "$&node_cap"
set cap_plot = $c_island_plot
set cap_node = $node_a
source $ROOT/benches/node_capacitance.ctl
set c_island = "$&node_cap"
set cap_plot = $c_pd_plot
set cap_node = pd
source $ROOT/benches/node_capacitance.ctl
set c_pd = "$&node_cap"
set cap_feedback = 1
set cap_plot = $c_f_plot
set cap_node = out
source $ROOT/benches/node_capacitance.ctl
set c_f = "$&node_cap"

* terms
let terms_ok = 0
if $ops_ok & runs_ok
  let temp_k = $temp_k
  let c_a = $c_a
  let c_b = $c_b
  let c_x = $c_x
  let c_island = $c_island
  let c_f = $c_f
  let c_pd = $c_pd
  let k_share = $k_share
  let ratio_in_f = $ratio_in_f
  let follower_gain = $follower_gain
  let col_signal_v = active_v[0]
  let col_reset_v = active_v[1]
  let x_az_v = active_v[2]
  let out_amp_v = active_v[3]
  source $ROOT/benches/noise_terms.ctl
end
if terms_ok > 0
  let c_a_ff = c_a*1e15
  let c_b_ff = c_b*1e15
  let c_x_ff = c_x*1e15
  let c_island_ff = c_island*1e15
  let c_f_ff = c_f*1e15
  let c_pd_ff = c_pd*1e15
  echo "c_a_ff = $&c_a_ff"
  echo "c_b_ff = $&c_b_ff"
  echo "c_x_ff = $&c_x_ff"
  echo "c_island_ff = $&c_island_ff"
  echo "c_f_ff = $&c_f_ff"
  echo "c_pd_ff = $&c_pd_ff"
  echo "k_share = $&k_share"
  echo "gain_ac_g4 = $&gain_ac"
  echo "follower_gain = $&follower_gain"
  echo "Estimate from .noise of each on-phase and kT/C of each sampled node, input-referred at gain 4"
  echo "a_clamp_uv = $&a_clamp_uv"
  echo "b_xfer_uv = $&b_xfer_uv"
  echo "b_ota_uv = $&b_ota_uv"
  echo "x_switch_uv = $&x_switch_uv"
  echo "x_ota_uv = $&x_ota_uv"
  echo "reclamp_uv = $&reclamp_uv"
  echo "ota_amp_uv = $&ota_amp_uv"
  echo "col_line_uv = $&col_line_uv"
  echo "read_noise_g4_uv = $&read_noise_g4_uv"
  echo "Photodiode reset noise on the column line, apart from the read noise"
  echo "pd_reset_noise_uv = $&pd_reset_noise_uv"
end
.endc
.end
