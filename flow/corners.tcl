read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# worst paths, then every endpoint
set fields {slew cap fanout}
report_checks -path_delay max -format full_clock_expanded -fields $fields -digits 3 > $::env(REPORT)
report_checks -path_delay min -format full_clock_expanded -fields $fields -digits 3 >> $::env(REPORT)
report_checks -path_delay max -format end -group_path_count 100 -digits 3 >> $::env(REPORT)
report_checks -path_delay min -format end -group_path_count 100 -digits 3 >> $::env(REPORT)

set report [open $::env(REPORT) a]
puts $report "liberty [file tail $::env(LIBERTY)]"
puts $report "worst slack max [format %.4f [worst_slack -max]]"
puts $report "worst slack min [format %.4f [worst_slack -min]]"
close $report
