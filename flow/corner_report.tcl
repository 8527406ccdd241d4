# Batrel corner report

# write each corner's slack and violation counts for the logic_flow bench
# OpenSTA's own violation counts take every corner at once, so each corner gets its own
# report_check_types and the violators that it lists are counted.
proc count_violators { corner check } {
  sta::redirect_string_begin
  report_check_types -scenes $corner $check -violators -max_count 1000000
  set text [sta::redirect_string_end]
  return [regexp -all {\(VIOLATED\)} $text]
}

proc count_failing_endpoints { corner path_delay } {
  set count 0
  foreach path_end [find_timing_paths -path_delay $path_delay -scenes $corner -slack_max 0 \
                      -group_path_count 1000000 -endpoint_path_count 1] {
    if { [get_property $path_end slack] < 0 } {
      incr count
    }
  }
  return $count
}

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report "# slack in ns and violations at each corner, after detailed routing and extraction"
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report "setup_slack_ns [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $report "hold_slack_ns [format %.4f [sta::worst_slack -min -corner $corner]]"
  puts $report "setup_violations [count_failing_endpoints $corner max]"
  puts $report "hold_violations [count_failing_endpoints $corner min]"
  puts $report "slew_violations [count_violators $corner -max_slew]"
  puts $report "capacitance_violations [count_violators $corner -max_capacitance]"
  puts $report "fanout_violations [count_violators $corner -max_fanout]"
}
puts $report "end"
close $report
