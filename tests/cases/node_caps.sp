node and feedback capacitances, for the capacitance script of the noise bench
.param c_shunt=250f
.param c_feedback=50f

* a node to ground, with a resistance that must not read as capacitance
iprobe_n 0 n dc 0 ac 1
cn n 0 {c_shunt}
rn n 0 1g

* an integrator: the current into the virtual ground x flows through the feedback capacitor
iprobe_x 0 x dc 0 ac 1
cf x out {c_feedback}
rf x out 1t
eamp out 0 0 x 1e6

.control
op
ac lin 1 100k 100k
set run_plot = $curplot

* a later plot is current, as in the noise bench
op
set cap_feedback = 0
set cap_plot = $run_plot
set cap_node = n
source $ROOT/benches/node_capacitance.ctl
if node_cap > 0
  let shunt_ff = node_cap*1e15
  echo "shunt_ff = $&shunt_ff"
end
set cap_feedback = 1
set cap_node = out
source $ROOT/benches/node_capacitance.ctl
if node_cap > 0
  let feedback_ff = node_cap*1e15
  echo "feedback_ff = $&feedback_ff"
end
.endc
.end
