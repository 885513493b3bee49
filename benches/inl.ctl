* deviation from the least-squares line of out_rel over swing, rows first_row to nrows-1, % of full_scale
.control
let npts = nrows - first_row
let xs = vector(npts)*0
let ys = vector(npts)*0
let k = 0
while k < npts
  let xs[k] = swing[k + first_row]
  let ys[k] = out_rel[k + first_row]
  let k = k + 1
end
let x_mean = mean(xs)
let y_mean = mean(ys)
let slope = mean((xs - x_mean)*(ys - y_mean))/mean((xs - x_mean)*(xs - x_mean))
let offset = y_mean - slope*x_mean
let residual = ys - (offset + slope*xs)
let inl_pct = 100*vecmax(abs(residual))/full_scale
.endc
