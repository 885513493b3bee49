* noise of the active circuits: each run's output noise less its switches and reference resistors
.control
* needs noise_runs (the integrated noise plots), n_runs, switches_n and switches_p (instances
* of sg13_hv_nmos and sg13_hv_pmos), parts (the noise sources of one such device) and
* references (resistors); gives active_v in V rms, one a run, and runs_ok
let active_v = vector(n_runs)*0
let runs_ok = 1
let run = 0

* switch count
* An empty list would take nothing out and leave the switches in the active noise.
let switch_count = 0
foreach dev $switches_n $switches_p
  let switch_count = switch_count + 1
end
if switch_count = 0
  let runs_ok = 0
end

foreach run_plot $noise_runs
  let removed = 0

  foreach resistor $references
    let contribution = -1
    let contribution = {$run_plot}.onoise_total_{$resistor}_thermal
    if contribution < 0
      let runs_ok = 0
    end
    let removed = removed + contribution^2
  end

  foreach dev $switches_n
    foreach part $parts
      let contribution = -1
      let contribution = {$run_plot}.onoise_total_n.{$dev}.nsg13_hv_nmos_{$part}
      if contribution < 0
        let runs_ok = 0
      end
      let removed = removed + contribution^2
    end
  end

  foreach dev $switches_p
    foreach part $parts
      let contribution = -1
      let contribution = {$run_plot}.onoise_total_n.{$dev}.nsg13_hv_pmos_{$part}
      if contribution < 0
        let runs_ok = 0
      end
      let removed = removed + contribution^2
    end
  end

  let active = -1
  let active = {$run_plot}.onoise_total^2 - removed
  if active > 0 & run < n_runs
    let active_v[run] = sqrt(active)
  else
    let runs_ok = 0
  end
  let run = run + 1
end
if run <> n_runs
  let runs_ok = 0
end
.endc
