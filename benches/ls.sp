* jelcol_ls: delay, output edges and settled current with 100 fF phase lines

* supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}
Vssa vssa 0 0

* input from a VDDL buffer
Vin drive vssa pwl(0 0 50n 0 51n {vddl} 250n {vddl} 251n 0)
Rin drive in 2k

Xls in out outb vddl vdda vssa jelcol_ls

* phase line loads
Xline1 out vssa jelcol_wire c=100f
Xline2 outb vssa jelcol_wire c=100f

.control
save v(in) v(out) v(outb) v(vdda) v(vddl) i(vdda)
tran 20p 450n

let half_low = v(vddl)[0]/2
let half_high = v(vdda)[0]/2
let rail = v(vdda)[0]
let low10 = 0.1*rail
let high90 = 0.9*rail

* delays from the input's half-VDDL crossing
meas tran in_rise when v(in)=$&half_low rise=1
meas tran in_fall when v(in)=$&half_low fall=1
meas tran out_rise when v(out)=$&half_high rise=1
meas tran out_fall when v(out)=$&half_high fall=1
meas tran outb_fall when v(outb)=$&half_high fall=1
meas tran outb_rise when v(outb)=$&half_high rise=1
let ls_rise_ns = (out_rise - in_rise)*1e9
let ls_fall_ns = (out_fall - in_fall)*1e9
let ls_outb_rise_ns = (outb_rise - in_fall)*1e9
let ls_outb_fall_ns = (outb_fall - in_rise)*1e9

* output edges, 10 to 90 percent
meas tran out_r10 when v(out)=$&low10 rise=1
meas tran out_r90 when v(out)=$&high90 rise=1
meas tran out_f90 when v(out)=$&high90 fall=1
meas tran out_f10 when v(out)=$&low10 fall=1
meas tran outb_r10 when v(outb)=$&low10 rise=1
meas tran outb_r90 when v(outb)=$&high90 rise=1
meas tran outb_f90 when v(outb)=$&high90 fall=1
meas tran outb_f10 when v(outb)=$&low10 fall=1
let edges = vector(4)
let edges[0] = out_r90 - out_r10
let edges[1] = out_f10 - out_f90
let edges[2] = outb_r90 - outb_r10
let edges[3] = outb_f10 - outb_f90
let ls_edge_ns = vecmax(edges)*1e9

* settled levels and VDDA current in both states
meas tran out_high find v(out) at=240n
meas tran outb_low find v(outb) at=240n
meas tran out_low find v(out) at=440n
meas tran outb_high find v(outb) at=440n
meas tran idd_high avg i(vdda) from=200n to=245n
meas tran idd_low avg i(vdda) from=400n to=445n
let ls_static_ua = max(abs(idd_high), abs(idd_low))*1e6
let ls_works = (out_high gt high90) and (outb_low lt low10) and (out_low lt low10) and (outb_high gt high90)

echo "ls_rise_ns = $&ls_rise_ns"
echo "ls_fall_ns = $&ls_fall_ns"
echo "ls_outb_rise_ns = $&ls_outb_rise_ns"
echo "ls_outb_fall_ns = $&ls_outb_fall_ns"
echo "ls_edge_ns = $&ls_edge_ns"
echo "ls_static_ua = $&ls_static_ua"
echo "ls_works = $&ls_works"
.endc

.end
