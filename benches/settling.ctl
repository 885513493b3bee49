* settling of the output to 0.1 % of its step, from the clamp edge
.control
* needs v(out), v(clamp), v(vdda) and the window t_from, t_to; gives settle_ns, step and settle_ok
let settle_ok = 0
let settle_ns = 0
let step = 0
let half = v(vdda)[0]/2
let t_edge = -1
let out_start = -999
let out_final = -999
let t_settle = -1
meas tran t_edge when v(clamp)=$&half rise=1 from=$&t_from to=$&t_to
meas tran out_start find v(out) at=$&t_from
meas tran out_final find v(out) at=$&t_to

* The band is 0.1 % of the output step, which is tighter than 0.1 % of the final level.
let t_end = time[length(time) - 1]
if t_edge > 0 & out_start > -900 & out_final > -900 & t_to le t_end
  let step = out_final - out_start
  let band = abs(step)*1e-3
  let err = abs(v(out) - out_final)
  meas tran t_settle when err=$&band cross=last from=$&t_edge to=$&t_to
  if t_settle > t_edge & abs(step) > 0.01
    let settle_ns = (t_settle - t_edge)*1e9
    let settle_ok = 1
  end
end
.endc
