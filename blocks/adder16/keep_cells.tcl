# ------------------------------------------------------------------------------
# keep_cells.tcl : the library's cells stay as the netlist has them
# ------------------------------------------------------------------------------

set kept [get_cells -filter "ref_name =~ ogsp_*"]
if {[llength $kept] == 0} {
    error "keep_cells: the netlist holds no ogsp cell"
}

# global_connect passes over dont_touch instances, so the supplies are
# joined before the cells are marked
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch $kept
puts "keep_cells: [llength $kept] ogsp cells marked dont_touch"
