* deviation from the least-squares line of out_rel over swing, % of full_scale
.control
* needs swing, out_rel, nrows, first_row, full_scale and the span span_lo to span_hi
* Only rows from first_row whose swing lies in the span are fitted, and inl_ok stays 0 unless
* one row reaches each end of the span and at least three lie inside it.
* gives inl_pct, xs, ys, n_fit and inl_ok
let inl_ok = 0
let inl_pct = -1
let reach_lo = 0
let reach_hi = 0
let n_fit = 0

* rows in the span and at its ends
let k = first_row
while k < nrows
  if swing[k] le span_lo
    let reach_lo = 1
  end
  if swing[k] ge span_hi
    let reach_hi = 1
  end
  if swing[k] ge span_lo & swing[k] le span_hi
    let n_fit = n_fit + 1
  end
  let k = k + 1
end

if reach_lo > 0 & reach_hi > 0 & n_fit > 2
  let xs = vector(n_fit)*0
  let ys = vector(n_fit)*0
  let n = 0
  let k = first_row
  while k < nrows
    if swing[k] ge span_lo & swing[k] le span_hi
      let xs[n] = swing[k]
      let ys[n] = out_rel[k]
      let n = n + 1
    end
    let k = k + 1
  end

  * least squares with mean, since the control language has no sum
  let x_mean = mean(xs)
  let y_mean = mean(ys)
  let slope = mean((xs - x_mean)*(ys - y_mean))/mean((xs - x_mean)*(xs - x_mean))
  let offset = y_mean - slope*x_mean
  let residual = ys - (offset + slope*xs)
  let inl_pct = 100*vecmax(abs(residual))/full_scale
  let inl_ok = 1
end
.endc
