* core phases held at DC, each pair set by one parameter (1 closed, 0 open)

.param p_clamp=0 p_xfer=1 p_az=0 p_azf=0 p_ampf=1 p_g4=1
vclamp clamp_src 0 {vdd*p_clamp}
vclampb clampb_src 0 {vdd*(1-p_clamp)}
vxfer xfer_src 0 {vdd*p_xfer}
vxferb xferb_src 0 {vdd*(1-p_xfer)}
vaz az_src 0 {vdd*p_az}
vazf azf_src 0 {vdd*p_azf}
vazfb azfb_src 0 {vdd*(1-p_azf)}
vampf ampf_src 0 {vdd*p_ampf}
vampfb ampfb_src 0 {vdd*(1-p_ampf)}
vg4 g4_src 0 {vdd*p_g4}
vg4b g4b_src 0 {vdd*(1-p_g4)}
rclamp clamp_src clamp 2k
rclampb clampb_src clampb 2k
rxfer xfer_src xfer 2k
rxferb xferb_src xferb 2k
raz az_src az 2k
razf azf_src azf 2k
razfb azfb_src azfb 2k
rampf ampf_src ampf 2k
rampfb ampfb_src ampfb 2k
rg4 g4_src g4 2k
rg4b g4b_src g4b 2k
