* jelcol_seq in d_cosim, with one kit buffer on VDDL for each output

* Found on the kit's sourcepath in a plain ngspice run. signoff drops this line and supplies
* the buffer netlist itself.
.include sg13g2_stdcell.spice

.subckt jelcol_seq_drive CLK RST_N ROW_START GAIN4 SEL RST CLAMP XFER AE AZ AZF AMPF G4 VALID VDDL VSSL

* bench levels to logic
* One threshold at half of VDDL with no band between, so a clock edge never passes through
* an unknown state, which Icarus would take as a second rising edge.
.model seq_in adc_bridge (in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p)
abridge_in [CLK RST_N ROW_START GAIN4] [clk_d rst_n_d row_start_d gain4_d] seq_in

* sequencer, highest bit first
.model seq_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/jelcol_seq_cosim.vvp"] delay=10p)
aseq [clk_d rst_n_d row_start_d gain4_d]
+ [sel_d rst_d clamp_d xfer_d ae_d az_d azf_d ampf_d g4_d valid_d] seq_logic

* logic to buffer inputs
.model seq_out dac_bridge (out_low=0 out_high={vddl} out_undef={0.5*vddl} input_load=1f t_rise=50p t_fall=50p)
abridge_out [sel_d rst_d clamp_d xfer_d ae_d az_d azf_d ampf_d g4_d valid_d]
+ [sel_a rst_a clamp_a xfer_a ae_a az_a azf_a ampf_a g4_a valid_a] seq_out

* output buffers
xbuf_sel SEL sel_a VDDL VSSL sg13g2_buf_1
xbuf_rst RST rst_a VDDL VSSL sg13g2_buf_1
xbuf_clamp CLAMP clamp_a VDDL VSSL sg13g2_buf_1
xbuf_xfer XFER xfer_a VDDL VSSL sg13g2_buf_1
xbuf_ae AE ae_a VDDL VSSL sg13g2_buf_1
xbuf_az AZ az_a VDDL VSSL sg13g2_buf_1
xbuf_azf AZF azf_a VDDL VSSL sg13g2_buf_1
xbuf_ampf AMPF ampf_a VDDL VSSL sg13g2_buf_1
xbuf_g4 G4 g4_a VDDL VSSL sg13g2_buf_1
xbuf_valid VALID valid_a VDDL VSSL sg13g2_buf_1

.ends jelcol_seq_drive
