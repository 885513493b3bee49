* net charge that one reference delivers in each row
.control
* needs the source's name in supply, nrows, rows_ok, t_sig and the row of interest charge_row;
* gives q_row_fc (that row), q_peak_fc (the row of largest magnitude, with its sign),
* q_peak_row and q_ok

let q_ok = 0
let q_row_fc = 0
let q_peak_fc = 0
let q_peak_row = -1
let t_end = time[length(time) - 1]

* A row runs from its tick 0, 30 ticks before the clamp opens, for 81 ticks.
if rows_ok > 0 & charge_row ge 0 & charge_row < nrows
  let q_ok = 1
  let k = 0
  while k < nrows
    let w_from = t_sig[k] - 30*50n
    let w_to = w_from + 81*50n
    let q = 1e9
    if w_from ge time[0] & w_to le t_end
      meas tran q integ i($supply) from=$&w_from to=$&w_to
    end
    if q > 1e8
      let q_ok = 0
    else
      * A source delivers current out of its positive node, which ngspice counts as negative.
      let q_fc = -q*1e15
      if k = charge_row
        let q_row_fc = q_fc
      end
      if q_peak_row < 0 | abs(q_fc) > abs(q_peak_fc)
        let q_peak_fc = q_fc
        let q_peak_row = k
      end
    end
    let k = k + 1
  end
end
.endc
