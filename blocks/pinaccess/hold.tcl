# ------------------------------------------------------------------------------
# hold.tcl : dont_touch on every instance and net of the array
# ------------------------------------------------------------------------------

# global_connect passes over dont_touch instances, so the supplies are
# joined before anything is held
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# The kit neighbours and the nets are held as well as the ogsp cells, so no
# repair step resizes a neighbour or buffers a port net
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
unset_dont_touch [get_nets {VDD VSS}]
utl::info FLW 910 "pinaccess: [llength [get_cells *]] instances and [llength [get_nets *]] nets held"
