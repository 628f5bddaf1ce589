# Keep every ux_ instance as the RTL placed it. Without this, remove_buffers takes out
# the two clock buffers and the repair steps may resize or swap our flops.
set ux_cells [get_cells -filter "ref_name =~ ux_*" *]
if { [llength $ux_cells] == 0 } {
  error "no ux_ instances in the netlist"
}

# global_connect skips dont_touch instances, so the supply pins are connected here,
# before dont_touch, with the platform's own rules (pdn.tcl)
add_global_connection -net VDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect

set_dont_touch $ux_cells
puts "dont_touch on [llength $ux_cells] ux_ instances"
