* phase margin of one loop from its two Tian probe runs
.control
* needs tian_v and tian_i, the ac plots of the voltage and the current injection, with the
* probe source vprobe and the injection node x_net; gives pm, fc, dc_db and pm_ok
* Sourcing this file loads it as a circuit, so the deck runs every analysis before it.
setplot $tian_i
let pm_ok = 0
let pm = 0
let fc = -1
let ph_c = -999
let dc_db = -999
let loop = -1/(1-1/(2*({$tian_v}.i(vprobe)*{$tian_i}.v(x_net) - {$tian_v}.v(x_net)*{$tian_i}.i(vprobe)) + {$tian_v}.v(x_net) + {$tian_i}.i(vprobe)))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)

* first fall through 0 dB
meas ac fc when loop_db=0 fall=1
meas ac ph_c find loop_ph when loop_db=0 fall=1
meas ac dc_db find loop_db at=10k

* A loop that starts near 180 degrees is positive feedback, so its crossing gives no margin.
let ph_start = loop_ph[0]
if fc > 0 & ph_c > -900 & dc_db > 0 & abs(ph_start) < 90
  let pm = 180 + ph_c
  let pm_ok = 1
end
.endc
