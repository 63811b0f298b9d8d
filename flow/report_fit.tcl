# Kradex padded cells against the placement density

source [file join [file dirname [info script]] derate.tcl]

foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $::env(FLOW_RESULTS)/3_2_place_iop.odb
set_dont_use $::env(FLOW_DONT_USE)

# Time the placed cells on placement parasitics
# This runs before the ports are buffered, because the new buffers have no place yet.
read_constraints
source $::env(FLOW_SET_RC)
estimate_parasitics -placement
write_derate_paths $::env(FLOW_REPORT_DIR) placed
puts "fit: timed"

# Buffer the ports as the flow's global placement does, then let the placer size up the
# padded cells without placing them. A core too small stops the placer after it has printed
# its utilisation, so that stop is caught here and the utilisation is read from the log.
buffer_ports
set placement [list global_placement -density $::env(FLOW_DENSITY) \
  -pad_left $::env(FLOW_PAD) -pad_right $::env(FLOW_PAD) \
  -skip_initial_place -skip_nesterov_place]
if {[catch {{*}$placement} message]} {
  puts "fit: the placer stopped: $message"
}
puts "fit: done"
