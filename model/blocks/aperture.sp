* jelcol clamp aperture: where the held signal level lies against the clamp line's edge
.include $ROOT/model/blocks/core_supplies.inc

* The clamp is driven as in the column, from a kit buffer on VDDL through its level shifter
* and line load. Row 1 holds the column line still while the clamp opens and row 2 ramps it
* at ramp_rate through the opening. Both rows end at the same level with XFER closed, so the
* island differs between them by the share of the distance from the held level to the level
* that row 1 held. The model bench turns that into the hold instant.
.param c_start={vdd-1.85} ramp_rate=0.5e6 edge=2n
vddl_src vddl 0 {vddl}
vlogic logic_src 0 pwl(0 {vddl} 500n {vddl} {500n+1n} 0 2u 0 {2u+1n} {vddl} 2.5u {vddl} {2.5u+1n} 0)
rlogic logic_src clamp_in 200
xbuf clamp_logic clamp_in vddl 0 sg13g2_buf_1
xls clamp_logic clamp clampb vddl vdda vssa jelcol_ls
xw_clamp clamp vssa jelcol_wire c=15f
xw_clampb clampb vssa jelcol_wire c=15f

vcol col 0 pwl(0 {c_start} 1.2u {c_start} {1.2u+edge} {c_start+0.5}
+ 2.3u {c_start+0.5} {2.3u+edge} {c_start-0.1} 3.5u {c_start+0.5})

* the rest of the phases as in a row's reset read, XFER closed
vhigh high 0 {vdd}
rxfer high xfer 2k
rxferb 0 xferb 2k
raz high az 2k
razf high azf 2k
razfb 0 azfb 2k
rampf 0 ampf 2k
rampfb high ampfb 2k
rg4 high g4 2k
rg4b 0 g4b 2k

.control
set num_threads=1
save v(xcore.b) v(clamp) v(clamp_in) v(col) v(vddl)
tran 0.1n 4u 0 1n
let half_logic = v(vddl)[0]/2
let half_line = v(clamp)[0]/2
let t_logic = -1
let t_line = -1
let col_still = -1
let col_at_logic = -1
let col_later = -1
let island_still = -1
let island_ramp = -1
meas tran t_logic when v(clamp_in)=$&half_logic fall=2
meas tran t_line when v(clamp)=$&half_line fall=2
meas tran col_still find v(col) at=1u
let t_later = t_logic + 100n
meas tran col_at_logic find v(col) at=$&t_logic
meas tran col_later find v(col) at=$&t_later
meas tran island_still find v(xcore.b) at=1.9u
meas tran island_ramp find v(xcore.b) at=3.9u
let clamp_delay_ns = (t_line - t_logic)*1e9
let ramp_v_per_ns = (col_later - col_at_logic)/100
echo "clamp_delay_ns = $&clamp_delay_ns"
echo "ramp_v_per_ns = $&ramp_v_per_ns"
.endc
.end
