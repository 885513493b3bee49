kT/C through a resistor, a kit switch and a reference resistor, for the switch-noise script
.lib cornerMOShv.lib mos_tt
.temp 27
.param c_node=100f

* three sampled nodes on one reference, summed without noise
vref ref 0 dc 1 ac 0
r1 ref a 10k
ca a 0 {c_node}
xmsw b g ref 0 sg13_hv_nmos w=1u l=0.45u ng=1
vg g 0 3.3
cb b 0 {c_node}
rref ref c 10k
cc c 0 {c_node}
bsum sum 0 v = v(a) + v(b) + v(c)
bhalf half 0 v = 0.5*v(a)

.control
noise v(sum) vref dec 20 1k 1t 1
set sum_plot = $curplot
let total_uv = 1e6*onoise_total
echo "total_uv = $&total_uv"
noise v(half) vref dec 20 1k 1t 1
set half_plot = $curplot
set parts = ( ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell )
set switches_n = ( xmsw )
set switches_p = ( )
set references = ( rref )
set noise_runs = ( $sum_plot $half_plot )
let n_runs = 2
source $ROOT/benches/switch_noise.ctl
if runs_ok > 0
  let sum_uv = 1e6*active_v[0]
  let half_uv = 1e6*active_v[1]
  echo "active_sum_uv = $&sum_uv"
  echo "active_half_uv = $&half_uv"
end
.endc
.end
