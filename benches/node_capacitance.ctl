* capacitance of a node from an ac run of one frequency with a unit current into it
.control
* needs cap_plot, cap_node and the variable cap_feedback; gives node_cap in F in the plot that
* was current, or -1 when it cannot be read
* cap_feedback 0 reads the capacitance from the node to ground, C = Im(1/V)/w, so a resistance
* in parallel does not count. cap_feedback 1 reads the capacitance that carries the current
* from a virtual ground to the amplifier output cap_node, C = 1/(w Im(V)).
set cap_return = $curplot
setplot $cap_plot
let cap_value = -1
if length(frequency) = 1
  if $cap_feedback = 0
    let cap_value = real(imag(1/v($cap_node))/(2*pi*frequency))
  else
    let cap_value = real(1/(2*pi*frequency*imag(v($cap_node))))
  end
end
set cap_text = "-1"
if cap_value > 0
  set cap_text = "$&cap_value"
end
setplot $cap_return
let node_cap = $cap_text
.endc
