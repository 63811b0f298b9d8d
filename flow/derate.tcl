# Kradex constraints and derate read-back

# Read the constraints with their on-chip derate
proc read_constraints {} {
  read_sdc $::env(FLOW_SDC)
}

# Write paths with and without the derate, so that the applied derate can be read back
# The derate is removed for the plain paths and stays off, so call this last.
proc write_derate_paths {out tag} {
  set paths {-group_path_count 20 -fields {input_pins} -digits 4}
  report_checks -path_delay max {*}$paths > $out/late_derated_$tag.rpt
  report_checks -path_delay min {*}$paths > $out/early_derated_$tag.rpt
  unset_timing_derate
  report_checks -path_delay max {*}$paths > $out/late_plain_$tag.rpt
  report_checks -path_delay min {*}$paths > $out/early_plain_$tag.rpt
}
