# ==============================================================================
# slack.tcl    worst setup and hold of the routed controller
# ==============================================================================
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)
write_spef $::env(CORNER_SPEF)

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# The SDC's set_load is timed wrongly until the parasitics are read again.
read_spef $::env(CORNER_SPEF)

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
