# keep the core's own clock buffer through the flow's repair steps. The power
# step skips do-not-touch instances (ODB-0383), so the supplies are connected here
set kept [get_cells -hierarchical *clock_buffer]
if {[llength $kept] != 1} {
  error "dont_touch.tcl: expected one clock_buffer instance, found [llength $kept]"
}
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch $kept
