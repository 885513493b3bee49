# jelcol_seq timing, 20 MHz bench clock
current_design jelcol_seq

set clk_period 50.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ports against the clock
set inputs [get_ports {rst_n row_start gain4}]
set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# row_start and gain4 change at any time and meet only the first stage of their
# two-flop synchronisers, so their hold check is dropped while setup keeps a bound.
set_false_path -hold -from [get_ports {row_start gain4}]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
