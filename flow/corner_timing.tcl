# ===========================================================================
# corner_timing.tcl  Worst slacks and antennas of the final layout
# ===========================================================================

# Design at one corner
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Annotation and constraints
report_parasitic_annotation
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Antennas
check_antennas
