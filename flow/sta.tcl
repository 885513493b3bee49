# Routed jelcol_seq at one Liberty corner with the flow's extracted parasitics
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set liberty [dict get {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $corner]

read_liberty $platform/lib/$liberty
read_db $results/6_final.odb
read_sdc $::env(JELCOL_ROOT)/flow/jelcol_seq.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# paths and checks
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
puts "corner = $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "timing_problems = [llength $problems]"
puts "electrical_violations = $electrical"
