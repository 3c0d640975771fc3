# Run by OpenROAD-flow-scripts after synthesis (POST_SYNTH_TCL). or_tfilt_x1's Liberty function
# is X = A, so the resizer takes it for a buffer, and a run without this script lost both
# filters at global placement (RSZ-0026); dont_touch keeps every filter instance in the block. A dont_touch instance takes no later
# connection, so its supply pins are joined to VDD and VSS here first, as the platform's
# power grid script joins every other instance's.
set filters [get_cells -filter "ref_name == or_tfilt_x1" *]
if { [llength $filters] == 0 } {
  error "keep_filters.tcl: the netlist has no or_tfilt_x1 instance"
}
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch $filters
puts "keep_filters.tcl: dont_touch on [llength $filters] or_tfilt_x1 instances"
