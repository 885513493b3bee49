* small core as extracted: flat, numbered devices, split switch, wiring capacitance
.subckt small_core COL OUT VM CLAMP CLAMPB XFER AZ VDDA VSSA
X0 OUT x VSSA VSSA sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u
+ pre_layout=0
X1 xsampler_a COL cap_cmim l=5.2u w=5.2u
X2 VM CLAMP xsampler_a VSSA sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X3 xsampler_a COL cap_cmim l=5.2u w=5.2u
X4 xsampler_a CLAMPB VM VDDA sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X5 OUT AZ x VSSA sg13_hv_nmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=0.9u l=0.45u pre_layout=0
X6 x b cap_cmim l=5.2u w=5.2u
X7 OUT VSSA VDDA VDDA sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
X8 xsampler_a XFER b VSSA sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X9 x AZ OUT VSSA sg13_hv_nmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=0.9u l=0.45u pre_layout=0
Cw0 x VSSA 1.2e-15
Cw1 xsampler_a AZ 3.1e-16
.ends small_core
