foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_WRITTEN_SDC} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

# one corner in the session, because with two a divided clock takes the slow latency at the fast corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# the ripple clocks are defined once the tree is built
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
write_sdc $::env(FLOW_WRITTEN_SDC)

puts "time_unit_s [sta::unit_scale time]"
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"

report_checks -path_delay min_max -group_path_count 1 -format end
report_checks -path_delay min_max -fields {slew cap}
