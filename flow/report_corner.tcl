# Kradex final timing at one corner

set results $::env(FLOW_RESULTS)
set out $::env(FLOW_REPORT_DIR)
set corner $::env(FLOW_CORNER)
source [file join [file dirname [info script]] derate.tcl]

# Load one corner only
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_constraints
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Check the annotation
# Unused adder outputs and unused bus inputs drive no wire, so they are listed as
# unannotated. Each listed driver gets its load count, and only loaded ones count.
set annotation $out/annotation_$corner.rpt
report_parasitic_annotation -report_unannotated > $annotation
set handle [open $annotation r]
set listed [split [read $handle] "\n"]
close $handle
set handle [open $annotation a]
foreach line $listed {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set pin [get_pins -quiet $name]
  if {$pin ne ""} {
    set net [get_nets -quiet -of_objects $pin]
  } else {
    set net [get_nets -quiet $name]
  }
  set loads 0
  if {$net ne ""} {
    incr loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  }
  puts $handle "loads $name $loads"
}
close $handle

# Write worst slacks and paths
set summary [open $out/summary_$corner.rpt w]
puts $summary "corner $corner"
puts $summary "setup_slack_ps [sta::format_time [sta::worst_slack_cmd max] 3]"
puts $summary "hold_slack_ps [sta::format_time [sta::worst_slack_cmd min] 3]"
puts $summary "setup_violations [sta::endpoint_violation_count max]"
puts $summary "hold_violations [sta::endpoint_violation_count min]"

# Count cells and area
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set cells 0
set tie_cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[regexp {^(TAPCELL|FILLER|DECAP)} [$master getName]]} continue
  incr cells
  if {[regexp {^TIE(HI|LO)} [$master getName]]} {
    incr tie_cells
  }
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts $summary "core_area_um2 [format %.2f $core_area]"
puts $summary "cell_area_um2 [format %.2f $cell_area]"
puts $summary "cells $cells"
puts $summary "flops [llength [all_registers -cells]]"
puts $summary "tie_cells $tie_cells"
close $summary

report_checks -path_delay max -group_path_count 3 -fields {input_pins slew cap} -digits 2 \
  > $out/setup_$corner.rpt
report_checks -path_delay min -group_path_count 3 -fields {input_pins slew cap} -digits 2 \
  > $out/hold_$corner.rpt

# Power with the SDC's clocks and default activity
report_power -digits 6 > $out/power_$corner.rpt

# Power with every net toggling once in ten clock periods
# The default activity propagates through the registers, and where it settles depends on the
# netlist's loops, so this fixed activity is the one to compare between two netlists.
set_power_activity -global -activity 0.1 -duty 0.5
report_power -digits 6 > $out/power_fixed_$corner.rpt

# Derated and plain paths
write_derate_paths $out $corner
