# keep the clock chain of spx cells as it is written: no resizing,
# buffering or removal of its instances in any later step. The flow's power
# step skips instances marked do-not-touch when it connects supply pins
# (ODB-0383), so the supplies are connected here first, with the platform's
# own patterns (platforms/ihp-sg13g2/pdn.tcl).
set chain [get_cells -hierarchical *chain_*]
if {[llength $chain] == 0} {
  error "dont_touch.tcl: no clock chain instance found"
}
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch $chain
puts "dont_touch.tcl: [llength $chain] clock chain instances kept"
