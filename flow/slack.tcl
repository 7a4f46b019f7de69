foreach name {FLOW_ODB FLOW_LIB FLOW_SDC FLOW_RCX FLOW_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

# routed parasitics from the platform's own extraction rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
if {[llength [all_clocks]] == 0} {
  error "the SDC defines no clock"
}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
