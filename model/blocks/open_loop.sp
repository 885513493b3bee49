* jelcol OTA gain in amplify at five output levels, read inside the drawn core
.include $ROOT/model/blocks/core_supplies.inc
.include $ROOT/model/blocks/static_phases.inc

* An inductor from the output, shifted down by u, to X closes the loop at DC only, so the
* output sits u above its reset level while at 10 Hz the loop is open. The island is driven
* with 1 V of AC, and the OTA's gain is out over X whatever feedback the capacitors give.
.param level=0 u={0.25*level}
vcol col 0 {vdd-1.35}
vforce_b xcore.b 0 dc 1.0 ac 1
vshift out shifted dc {u}
lclose shifted xcore.x 1e15

.control
set num_threads=1
foreach level 0 1 2 3 4
  alterparam level = $level
  reset
  ac lin 1 10 10
  let inverse = -real(v(xcore.x)/v(out))
  set inverse = "$&inverse"
  op
  let out_dc = v(out)
  set out_dc = "$&out_dc"
  echo "inverse_gain_$level = $inverse"
  echo "open_loop_out_$level = $out_dc"
end
.endc
.end
