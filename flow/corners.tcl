# Worst slack at each corner on the extracted layout, in ps
set out [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner {slow fast} {
  puts $out "setup $corner [format %.3f [sta::worst_slack -corner $corner -max]]"
  puts $out "hold $corner [format %.3f [sta::worst_slack -corner $corner -min]]"

  # the release window alone, and every other endpoint
  set release [find_timing_paths -corner $corner -path_delay max -fall_to [get_ports rst]]
  puts $out "release_setup $corner [format %.3f [get_property $release slack]]"
  set release [find_timing_paths -corner $corner -path_delay min -fall_to [get_ports rst]]
  puts $out "release_hold $corner [format %.3f [get_property $release slack]]"

  set others ""
  foreach path [find_timing_paths -corner $corner -path_delay max -group_path_count 1000 \
                  -endpoint_path_count 1 -sort_by_slack] {
    if {[get_full_name [get_property $path endpoint]] ne "rst"} {
      set others [get_property $path slack]
      break
    }
  }
  puts $out "setup_other $corner [format %.3f $others]"
}
close $out

report_checks -corner slow -path_delay max -fall_to [get_ports rst] -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_release.rpt
report_checks -corner fast -path_delay min -fall_to [get_ports rst] -format full_clock_expanded \
  >> $::env(REPORTS_DIR)/6_release.rpt
