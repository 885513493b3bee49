* jelcol core: sampler, OTA and capacitor array
.subckt jelcol_core COL OUT VM VAMP CLAMP CLAMPB XFER XFERB AZ AZF AZFB AMPF AMPFB G4 G4B
+ VBP VBPC VBN VBNC VDDA VSSA
xsampler COL B VM CLAMP CLAMPB XFER XFERB VDDA VSSA jelcol_sampler
xarray B X OUT VAMP AZ AZF AZFB AMPF AMPFB G4 G4B VDDA VSSA jelcol_array
xota X VAMP OUT VBP VBPC VBN VBNC VDDA VSSA jelcol_ota
.ends jelcol_core
