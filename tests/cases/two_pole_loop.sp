two-stage loop with a loaded break, for the phase-margin script
.param gm1=1m
.param r1=100k
.param c1=159p
.param gm2=1m
.param r2=10k
.param c2=1p
.param rs=1k
.param cg=1p

* inverting first stage, second stage of the sign gm2 gives
g1 n1 0 x_ota 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}
g2 0 out n1 0 {gm2}
r2 out 0 {r2}
c2 out 0 {c2}

* feedback through rs, loaded by cg past the probe
rs out x_net {rs}
vprobe x_net x_ota dc 0 ac 0
iprobe 0 x_net dc 0 ac 0
cg x_ota 0 {cg}

.control
op
alter vprobe acmag = 1
ac dec 40 10 10g
set tian_v = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 10g
set tian_i = $curplot
source $ROOT/benches/phase_margin.ctl
if pm_ok > 0
  echo "pm_deg = $&pm"
  echo "fc_hz = $&fc"
end
.endc
.end
