# Run once for each corner, with only that corner's Liberty loaded, on the routed design and its SPEF.

set corner  $::env(SAR10_CORNER)
set results $::env(SAR10_RESULTS)
set report  $::env(SAR10_REPORT)
set library [dict get {slow SLOW_LIB_FILES fast FAST_LIB_FILES} $corner]

# DESIGN
foreach file $::env($library) {
  read_liberty $file
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(SAR10_SDC)
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ROUTE VIOLATIONS
# The detailed router leaves its last iteration's markers in the odb under the category DRC.
set markers ""
foreach category [[ord::get_db_block] getMarkerCategories] {
  if {[$category getName] eq "DRC"} {
    set markers [$category getMarkerCount]
  }
}
if {$markers eq ""} {
  error "no DRC marker category in $results/6_final.odb"
}

# REPORT
sta::redirect_file_begin $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

set out [open $report a]
puts $out "corner $corner"
puts $out "worst_setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $out "worst_hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts $out "drc_markers $markers"
puts $out "end"
close $out
