* mean current drawn from one supply over a window
.control
* needs the supply's source name in supply and the window t_from, t_to; gives idd_ua and idd_ok
let idd_ok = 0
let idd_ua = 0
let idd = 1e9
let t_end = time[length(time) - 1]
if t_to > t_from & t_from ge time[0] & t_to le t_end
  meas tran idd avg i($supply) from=$&t_from to=$&t_to
end

* A source delivers current out of its positive node, which ngspice counts as negative.
if idd < 1e8
  let idd_ua = -idd*1e6
  let idd_ok = 1
end
.endc
