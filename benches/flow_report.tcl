set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(CONSTRAINTS)

set report [open $::env(FLOW_REPORT) w]
foreach corner {slow fast} {
  puts $report [format "setup %s %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "hold %s %.4f" $corner [worst_slack -corner $corner -min]]
}
puts $report "antennas [check_antennas]"
close $report
