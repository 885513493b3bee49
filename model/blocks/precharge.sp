* jelcol B precharge: the island's shift when the column line moves while B floats and A is clamped
.include $ROOT/model/blocks/core_supplies.inc

* Under light the column line falls through the whole signal read. XFER opens at tick 24 and
* B floats while A is clamped, so B keeps what the line did to it until CLAMP opens: the
* lag of A behind VM when XFER opens (the line's slope times a time constant) and the line's
* coupling onto B after that. Row 1 keeps the line still, row 2 steps it down by 0.5 V once
* B floats, and row 3 ramps it down by 0.4 V through the XFER edge. All three rows then share
* as a row does and are read before AZ would open.
* XFER opens 300 ns (6 ticks) before CLAMP, as at ticks 24 and 30 of a row, so the step and
* the end of the ramp fall in that window.
.param c0={vdd-1.85} row=1.5u edge=2n
vcol col 0 pwl(0 {c0}
+ {1*row} {c0} {1*row+edge} {c0+0.5} {1*row+700n} {c0+0.5} {1*row+700n+edge} {c0}
+ {2*row} {c0} {2*row+edge} {c0+0.4} {2*row+350n} {c0+0.4} {2*row+850n} {c0})

vclamp clamp_src 0 pwl(0 {vdd}
+ {0*row+900n} {vdd} {0*row+900n+edge} 0 {1*row} 0 {1*row+edge} {vdd}
+ {1*row+900n} {vdd} {1*row+900n+edge} 0 {2*row} 0 {2*row+edge} {vdd}
+ {2*row+900n} {vdd} {2*row+900n+edge} 0)
vclampb clampb_src 0 pwl(0 0
+ {0*row+900n} 0 {0*row+900n+edge} {vdd} {1*row} {vdd} {1*row+edge} 0
+ {1*row+900n} 0 {1*row+900n+edge} {vdd} {2*row} {vdd} {2*row+edge} 0
+ {2*row+900n} 0 {2*row+900n+edge} {vdd})
vxfer xfer_src 0 pwl(0 {vdd}
+ {0*row+600n} {vdd} {0*row+600n+edge} 0 {0*row+1000n} 0 {0*row+1000n+edge} {vdd}
+ {1*row+600n} {vdd} {1*row+600n+edge} 0 {1*row+1000n} 0 {1*row+1000n+edge} {vdd}
+ {2*row+600n} {vdd} {2*row+600n+edge} 0 {2*row+1000n} 0 {2*row+1000n+edge} {vdd})
vxferb xferb_src 0 pwl(0 0
+ {0*row+600n} 0 {0*row+600n+edge} {vdd} {0*row+1000n} {vdd} {0*row+1000n+edge} 0
+ {1*row+600n} 0 {1*row+600n+edge} {vdd} {1*row+1000n} {vdd} {1*row+1000n+edge} 0
+ {2*row+600n} 0 {2*row+600n+edge} {vdd} {2*row+1000n} {vdd} {2*row+1000n+edge} 0)
rclamp clamp_src clamp 2k
rclampb clampb_src clampb 2k
rxfer xfer_src xfer 2k
rxferb xferb_src xferb 2k
vhigh high 0 {vdd}
raz high az 2k
razf high azf 2k
razfb 0 azfb 2k
rampf 0 ampf 2k
rampfb high ampfb 2k
rg4 high g4 2k
rg4b 0 g4b 2k

.control
set num_threads=1
save v(xcore.b) v(col) v(xfer)
tran 0.2n 4.5u 0 1n
let half = v(xfer)[0]/2
let t_open = -1
let col_at_open = -1
let col_later = -1
let island_still = -1
let island_step = -1
let island_ramp = -1
let col_still = -1
meas tran t_open when v(xfer)=$&half fall=3
let t_later = t_open + 50n
meas tran col_at_open find v(col) at=$&t_open
meas tran col_later find v(col) at=$&t_later
meas tran island_still find v(xcore.b) at=1.4u
meas tran island_step find v(xcore.b) at=2.9u
meas tran island_ramp find v(xcore.b) at=4.4u
meas tran col_still find v(col) at=1.4u
let col_slope_v_per_ns = (col_later - col_at_open)/50
echo "col_slope_v_per_ns = $&col_slope_v_per_ns"
.endc
.end
