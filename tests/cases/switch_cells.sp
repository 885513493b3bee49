kT/C of two sampled nodes in a cell, with the cell's switch found by its gate port
.lib cornerMOShv.lib mos_tt
.temp 27
.param c_node=100f

.subckt pair REF G VSS
r1 REF a 10k
ca a VSS {c_node}
xmsw b G REF VSS sg13_hv_nmos w=1u l=0.45u ng=1
cb b VSS {c_node}
.ends

vref ref 0 dc 1 ac 0
vg g 0 3.3
xpair ref g 0 pair
bsum sum 0 v = v(xpair.a) + v(xpair.b)

.control
set names_ok = 0
shell python3 $ROOT/benches/noise_devices.py deck.sp names.ctl --switches pair xpair g --node node_b g ref
source names.ctl
noise v(sum) vref dec 20 1k 1t 1
set sum_plot = $curplot
let total_uv = 1e6*onoise_total
echo "total_uv = $&total_uv"
set parts = ( ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell )
set references = ( )
set noise_runs = ( $sum_plot )
let n_runs = 1
let runs_ok = 0
if $names_ok = 1
  source $ROOT/benches/switch_noise.ctl
end
if runs_ok > 0
  let active_uv = 1e6*active_v
  echo "active_uv = $&active_uv"
end
.endc
.end
