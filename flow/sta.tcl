# One library corner per session, as the sign-off times the corners apart.
read_db $::env(FLOW_DIR)/selpa_dig.odb
read_liberty $::env(STA_LIB)
read_sdc $::env(SELPA_ROOT)/flow/selpa_dig.sdc
read_spef $::env(FLOW_DIR)/selpa_dig.spef
set_propagated_clock [all_clocks]

# WORST PATH OF EACH GROUP
set report [open $::env(STA_REPORT) w]
puts $report "corner $::env(STA_CORNER)"
foreach {check delay} {setup max hold min} {
  foreach path [find_timing_paths -path_delay $delay -group_path_count 1 -endpoint_path_count 1] {
    set endpoint [get_full_name [get_property $path endpoint]]
    puts $report "$check $endpoint [get_property $path slack]"
  }
}

# ANTENNAS
puts $report "antenna_nets [check_antennas]"
close $report

report_checks -path_delay min_max -group_path_count 2 -digits 3
