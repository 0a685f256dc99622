# One Liberty corner a session, so that no clock latency mixes two corners
foreach name {SEQFLOW_LIB SEQFLOW_ODB SEQFLOW_SDC SEQFLOW_SPEF} {
  if { ![info exists ::env($name)] || ![file isfile $::env($name)] } {
    puts stderr "seqflow_sta: $name names no file"
    exit 1
  }
}

# LOAD
read_liberty $::env(SEQFLOW_LIB)
read_db $::env(SEQFLOW_ODB)
read_sdc $::env(SEQFLOW_SDC)
read_spef $::env(SEQFLOW_SPEF)
set_propagated_clock [all_clocks]

# CHECKS
puts "== check_setup"
check_setup -verbose
puts "== max paths"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
puts "== min paths"
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
puts "== worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
