* small core from schematics: sampler and amplifier cells
.subckt small_core COL OUT VM CLAMP CLAMPB XFER AZ VDDA VSSA
xsampler COL B VM CLAMP CLAMPB XFER VDDA VSSA small_sampler
xamp B X OUT AZ VDDA VSSA small_amp
.ends

.subckt small_sampler COL B VM CLAMP CLAMPB XFER VDDA VSSA
XCS[1] A COL cap_cmim w=5.2e-6 l=5.2e-6 m=1
XCS[0] A COL cap_cmim w=5.2e-6 l=5.2e-6 m=1
XMCP A CLAMPB VM VDDA sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMCN A CLAMP VM VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMXN B XFER A VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends

.subckt small_amp B X OUT AZ VDDA VSSA
XCI X B cap_cmim w=5.2e-6 l=5.2e-6 m=1
XMIN OUT X VSSA VSSA sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XMLOAD OUT VSSA VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
XMAZ X AZ OUT VSSA sg13_hv_nmos w=1.8u l=0.45u ng=1 m=1
.ends

* a second definition is ignored, as ngspice does
.subckt small_amp B X OUT AZ VDDA VSSA
XMWRONG X AZ B VSSA sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
