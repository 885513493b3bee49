jelcol column readout from zero supplies, eight rows
.include $ROOT/benches/column_harness.inc

* rows: dark g4, full g1, saturated g1, eclipse g1, eclipse g4, saturated g4, dark g4, mid g4
* The first row after power-up reads dark. The over-range rows keep their light through their
* own reset read. The saturated row at gain 4 reads its reset level in the dark, so the dark
* row after it starts from a clean photodiode and shows only what the clipped read left in
* the core.

vlight light 0 PWL(0 0
+ {tt(0,70)} 0 {tt(0,70)+1n} {0.95*i_row}
+ {tt(1,20)} {0.95*i_row} {tt(1,20)+1n} 0
+ {tt(1,70)} 0 {tt(1,70)+1n} {10*i_row}
+ {tt(2,52)} {10*i_row} {tt(2,52)+1n} 0
+ {tt(2,70)} 0 {tt(2,70)+1n} {1000*i_row}
+ {tt(3,52)} {1000*i_row} {tt(3,52)+1n} 0
+ {tt(3,70)} 0 {tt(3,70)+1n} {1000*i_row}
+ {tt(4,52)} {1000*i_row} {tt(4,52)+1n} 0
+ {tt(4,70)} 0 {tt(4,70)+1n} {10*i_row}
+ {tt(5,20)} {10*i_row} {tt(5,20)+1n} 0
+ {tt(6,70)} 0 {tt(6,70)+1n} {0.125*i_row}
+ {tt(7,20)} {0.125*i_row} {tt(7,20)+1n} 0)

* Load replica for the margin figure, on copies of the column's own bias lines and a supply
* of its own, so that it draws nothing from the column. Its line is held at 1.5 V for the
* first row and then swept down.
vdda_probe_src vdda_probe_s 0 PWL(0 0 {t_ramp} {vdd})
rdda_probe vdda_probe_s vdda_probe 0.5
* Each copy passes a 1 us low-pass. The column line's steps at SEL on kick VBNCL by up to
* 0.1 V for a few tens of ns (slow, 105 C), and a kick under the sweep's crossing would
* stand in for the settled level that the column line has at each sample.
evbn_probe vbn_copy 0 xcol.vbn 0 1
rvbn_probe vbn_copy vbn_probe 100k
cvbn_probe vbn_probe 0 10p
evbncl_probe vbncl_copy 0 xcol.vbncl 0 1
rvbncl_probe vbncl_copy vbncl_probe 100k
cvbncl_probe vbncl_probe 0 10p
evae_probe vae_copy 0 xcol.vae 0 1
rvae_probe vae_copy vae_probe 100k
cvae_probe vae_probe 0 10p
xload_probe line_probe vbn_probe vbncl_probe vae_probe 0 vdda_probe vdda_probe 0 jelcol_load
vline_probe line_probe 0 PWL(0 0 {t_ramp} 1.5 5.2u 1.5 33.75u 0.1)

* ngspice cannot reach a device parameter inside an arrayed instance such as XMC[0], so a copy
* of one cascode unit sits at that unit's terminal voltages and gives its vds and vdsat. Its
* size must follow the cascode in jelcol_load, which a test checks.
esense_source sense_source 0 xload_probe.sink[0] 0 1
xsense line_probe vbncl_probe sense_source 0 sg13_hv_nmos w=16u l=0.5u ng=1 m=1

* Reset level spread over pixels: the worst sigma of col_reset_v in the drift bench, 40
* mismatch samples on the sources of commit a5a94e6, slow, typical and fast at VRST drops of
* 0.34 and 0.38 V and slow at 105 C and 0.38 V. Fast at 0.34 V gave 6.79 mV, the others 5.63
* to 6.48 mV, so one figure serves every corner.
.param reset_sigma=6.79m
.csparam reset_sigma={reset_sigma}

* gain4 set half a row ahead of each start
vgain gain_s 0 PWL(0 {vddl}
+ {t0+0.5*trow} {vddl} {t0+0.5*trow+2n} 0
+ {t0+3.5*trow} 0 {t0+3.5*trow+2n} {vddl})

.control
save v(vdda) v(col) v(out) v(vamp) v(valid) v(xcol.clamp_h) v(xcol.az_h) i(vdda_src) i(vddl_src) i(vvm_src) i(vvamp_src) i(vreset_drain) v(ibias) v(line_probe) @n.xsense.nsg13_hv_nmos[vds] @n.xsense.nsg13_hv_nmos[vdss]
tran 1n 33.75u 0 10n
wrdata column_waves.txt v(col) v(out) v(valid)

let nrows = 8
let t_first = 1.1u
compose gains values 4 1 1 1 4 4 4 4
compose kinds values 1 1 2 2 2 2 1 1
let full_scale = 1.0
source $ROOT/benches/column_rows.ctl
source $ROOT/benches/readout_error.ctl

* levels of each row
if rows_ok > 0
  let k = 0
  while k < nrows
    let row_swing = swing[k]
    let row_out = out_rel[k]
    echo "swing_v_row$&k = $&row_swing"
    echo "out_v_row$&k = $&row_out"
    let k = k + 1
  end
end

* load cascode margin at the lowest in-range signal level
* That level is the full-scale gain-1 row's reset level, less three sigma of its spread, less
* the swing that brings the output to full scale at that row's own gain. The row's own
* signal sample is not used, because its light sets it (1.01 to 1.05 V), not the full scale.
let margin_row = 1
compose floor_rows values 3 4
let t_sweep_from = 5.2u
set probe_line = line_probe
set cascode_vds = @n.xsense.nsg13_hv_nmos[vds]
set cascode_vdsat = @n.xsense.nsg13_hv_nmos[vdss]
source $ROOT/benches/load_margin.ctl
if margin_ok > 0
  echo "load_gain_g1 = $&load_gain_g1"
  echo "load_bottom_v = $&load_bottom_v"
  echo "load_edge_v = $&load_edge_v"
  echo "load_margin_mv = $&load_margin_mv"
else
  echo "column: no load margin"
end

* anti-eclipse floor below the lowest in-range reset level, on the eclipse rows
if floor_ok > 0
  echo "floor_v = $&floor_v"
  echo "floor_gap_mv = $&floor_gap_mv"
else
  echo "column: no floor gap"
end

* supply current over the eight rows
if rows_ok > 0
  let t_from = t_sig[0] - 30*50n
  let t_to = t_sig[7] + 50*50n
  set supply = vdda_src
  source $ROOT/benches/supply_current.ctl
  if idd_ok > 0
    echo "idd_ua = $&idd_ua"
  else
    echo "column: no supply current over the eight rows"
  end

  set supply = vddl_src
  source $ROOT/benches/supply_current.ctl
  if idd_ok > 0
    echo "iddl_ua = $&idd_ua"
  else
    echo "column: no logic supply current over the eight rows"
  end

  * net charge each reference delivers in the full-scale gain-1 row, and in the row that
  * takes the most
  let charge_row = 1
  set supply = vvm_src
  source $ROOT/benches/row_charge.ctl
  if q_ok > 0
    echo "q_vm_fc = $&q_row_fc"
    echo "q_vm_peak_fc = $&q_peak_fc"
  end
  set supply = vvamp_src
  source $ROOT/benches/row_charge.ctl
  if q_ok > 0
    echo "q_vamp_fc = $&q_row_fc"
    echo "q_vamp_peak_fc = $&q_peak_fc"
  end
  set supply = vreset_drain
  source $ROOT/benches/row_charge.ctl
  if q_ok > 0
    echo "q_vrst_fc = $&q_row_fc"
    echo "q_vrst_peak_fc = $&q_peak_fc"
  end

  * pin levels over the same rows
  let ibias_v = -1
  let out_max_v = -1
  let out_min_v = -1
  meas tran ibias_v avg v(ibias) from=$&t_from to=$&t_to
  meas tran out_max_v max v(out) from=$&t_from to=$&t_to
  meas tran out_min_v min v(out) from=$&t_from to=$&t_to
  if ibias_v > 0 & out_max_v > 0 & out_min_v > 0
    echo "ibias_v = $&ibias_v"
    echo "out_max_v = $&out_max_v"
    echo "out_min_v = $&out_min_v"
  else
    echo "column: a pin level over the eight rows was not measured"
  end
end
.endc
.end
