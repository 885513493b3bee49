* core block runs: supplies, references, bias block, bus and column line

vdd vdda 0 {vdd}
vss vssa 0 0
vvm vm_src 0 1.0
rvm vm_src vm 100
vvamp vamp_src 0 1.1
rvamp vamp_src vamp 100
ibias_src vdda ibias 5u
xbias ibias vbn vbnc vbncl vbp vbpc vae vdda vssa jelcol_bias
xw_vbn vbn vssa jelcol_wire c=20f
xw_vbnc vbnc vssa jelcol_wire c=20f
xw_vbp vbp vssa jelcol_wire c=20f
xw_vbpc vbpc vssa jelcol_wire c=20f

xcore col out vm vamp clamp clampb xfer xferb az azf azfb ampf ampfb g4 g4b
+ vbp vbpc vbn vbnc vdda vssa jelcol_core
cbus out 0 1p
