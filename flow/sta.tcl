# sign-off timing of the routed sequencer at one Liberty corner
foreach name {LIB_FILES RESULTS_DIR SDC_FILE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

foreach lib $::env(LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [get_clocks clk]

# OpenRCX extraction of the routed design, written by the flow's final report
read_spef $::env(RESULTS_DIR)/6_final.spef

# sign-off derates, set again here so that an edit of the SDC cannot loosen them
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

puts "== units"
report_units

# every check but -no_input_delay: rst_n has none, being asynchronous
puts "== check_setup"
check_setup -verbose -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints \
  -loops -generated_clocks

puts "== parasitics"
report_parasitic_annotation

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== setup"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3

puts "== hold"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

puts "== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
