* readout error of each row and the worst, % of the output full scale
.control
* needs nrows, gains, kinds (0 not judged, 1 in range, 2 over range), full_scale, swing, out_rel

if rows_ok > 0

* one spare element, as in column_rows.ctl
let err = vector(nrows + 1)*0
let k = 0
while k < nrows
  if kinds[k] = 1
    let err[k] = 100*abs(out_rel[k] - gains[k]*swing[k])/full_scale
  end
  if kinds[k] = 2
    let short = full_scale - out_rel[k]
    if short > 0
      let err[k] = 100*short/full_scale
    end
  end
  let k = k + 1
end
let readout_error = vecmax(err)

let k = 0
while k < nrows
  let e = err[k]
  echo "error_pct_row$&k = $&e"
  let k = k + 1
end
echo "readout_error_pct = $&readout_error"

end
.endc
