# Logic top timing at one corner

foreach name {TIMING_LIB TIMING_ODB TIMING_SPEF TIMING_SDC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts stderr "error: $name is not set or not readable"
    exit 1
  }
}

# load one corner
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# report
puts "==== check"
check_setup -verbose
puts "==== setup"
report_checks -path_delay max -group_path_count 5 -digits 3
puts "==== hold"
report_checks -path_delay min -group_path_count 5 -digits 3
puts "==== worst"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "==== end"
