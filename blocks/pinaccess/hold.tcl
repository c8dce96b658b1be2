# ------------------------------------------------------------------------------
# hold.tcl : dont_touch on every instance and net of the array
# ------------------------------------------------------------------------------

# The kit neighbours and the nets are held as well as the ogsp cells, so no
# repair step resizes a neighbour or buffers a port net
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
utl::info FLW 910 "pinaccess: [llength [get_cells *]] instances and [llength [get_nets *]] nets held"
