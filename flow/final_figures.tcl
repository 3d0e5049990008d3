# Slack and antenna figures of the routed biquad_ctrl, for run_flow.sh

foreach name {RESULTS_DIR REPORTS_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "final_figures: $name is not set"
  }
}
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# design and corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)

# The derates are set again here, so the figures never depend on what the
# SDC happens to hold.
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
set_propagated_clock [all_clocks]

# parasitics from the flow's own extraction
read_spef $results/6_final.spef

# slack
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "final_figures: no constrained path (worst slack $value)"
  }
}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 > $reports/final_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 > $reports/final_hold.rpt
foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "hold_slack_${corner}_ns [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# antennas on the final database
set antenna [check_antennas -report_file $reports/final_antennas.log]
if {![string is integer -strict $antenna]} {
  error "final_figures: check_antennas returned '$antenna'"
}

puts "figure antenna_violations $antenna"
puts "figure setup_slack_ns [format %.4f $setup]"
puts "figure hold_slack_ns [format %.4f $hold]"
