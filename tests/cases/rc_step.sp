RC step from a clamp edge, for the settling script
.param tau_r=10k
.param tau_c=2p
.param v_start=1
.param v_end=2
.param t_edge=300n
.param t_clamp=300n

* clamp rises at t_clamp and falls 500 ns later, inside the window
vdda vdda 0 3.3
vclamp clamp 0 pwl(0 0 {t_clamp} 0 {t_clamp+0.1n} 3.3 {t_clamp+500n} 3.3 {t_clamp+500.1n} 0)

* input steps at t_edge into the RC
vin in 0 pwl(0 {v_start} {t_edge} {v_start} {t_edge+0.1n} {v_end})
rin in out {tau_r}
cout out 0 {tau_c}

.control
tran 0.05n 1.5u 0 0.05n
let t_from = 200n
let t_to = 1.3u
source $ROOT/benches/settling.ctl
if settle_ok > 0
  echo "settle_ns = $&settle_ns"
  echo "step_v = $&step"
end
.endc
.end
