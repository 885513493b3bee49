* jelcol column: pixel, load, core, bias and the phase level shifters
.subckt jelcol_column PD COL OUT VM VAMP VRST IBIAS SEL RST CLAMP XFER AE AZ AZF AMPF G4 VDDL VDDA VSSA

* pixel and column load
xpixel PD COL rst_b sel_h VRST VDDA VSSA jelcol_pixel
xload COL vbn vbncl vae ae_h ae_b VDDA VSSA jelcol_load

* sampler, OTA and capacitor array
xcore COL OUT VM VAMP clamp_h clamp_b xfer_h xfer_b az_h azf_h azf_b ampf_h ampf_b g4_h g4_b
+ vbp vbpc vbn vbnc VDDA VSSA jelcol_core

* bias from the reference current
xbias IBIAS vbn vbnc vbncl vbp vbpc vae VDDA VSSA jelcol_bias

* phase level shifters, VDDL to VDDA
xls_sel SEL sel_h sel_b VDDL VDDA VSSA jelcol_ls
xls_rst RST rst_h rst_b VDDL VDDA VSSA jelcol_ls
xls_clamp CLAMP clamp_h clamp_b VDDL VDDA VSSA jelcol_ls
xls_xfer XFER xfer_h xfer_b VDDL VDDA VSSA jelcol_ls
xls_ae AE ae_h ae_b VDDL VDDA VSSA jelcol_ls
xls_az AZ az_h az_b VDDL VDDA VSSA jelcol_ls
xls_azf AZF azf_h azf_b VDDL VDDA VSSA jelcol_ls
xls_ampf AMPF ampf_h ampf_b VDDL VDDA VSSA jelcol_ls
xls_g4 G4 g4_h g4_b VDDL VDDA VSSA jelcol_ls

* phase line routing along the column, about 100 um of metal each
xw_clamp_h clamp_h VSSA jelcol_wire c=15f
xw_clamp_b clamp_b VSSA jelcol_wire c=15f
xw_xfer_h xfer_h VSSA jelcol_wire c=15f
xw_xfer_b xfer_b VSSA jelcol_wire c=15f
xw_ae_h ae_h VSSA jelcol_wire c=15f
xw_ae_b ae_b VSSA jelcol_wire c=15f
xw_az_h az_h VSSA jelcol_wire c=15f
xw_az_b az_b VSSA jelcol_wire c=15f
xw_azf_h azf_h VSSA jelcol_wire c=15f
xw_azf_b azf_b VSSA jelcol_wire c=15f
xw_ampf_h ampf_h VSSA jelcol_wire c=15f
xw_ampf_b ampf_b VSSA jelcol_wire c=15f
xw_g4_h g4_h VSSA jelcol_wire c=15f
xw_g4_b g4_b VSSA jelcol_wire c=15f

* bias lines run the length of the column
xw_vbn vbn VSSA jelcol_wire c=20f
xw_vbnc vbnc VSSA jelcol_wire c=20f
xw_vbncl vbncl VSSA jelcol_wire c=20f
xw_vbp vbp VSSA jelcol_wire c=20f
xw_vbpc vbpc VSSA jelcol_wire c=20f
xw_vae vae VSSA jelcol_wire c=20f
.ends
