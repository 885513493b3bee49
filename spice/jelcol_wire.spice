* estimated wire load of one net, dropped once the block is drawn and extracted
.subckt jelcol_wire N VSSA c=1f
Cw N VSSA {c}
.ends
