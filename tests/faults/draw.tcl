# ------------------------------------------------------------------------------
# draw.tcl : layout of one cell without the LVS stop, for faults
# ------------------------------------------------------------------------------
# Usage: tclsh tests/faults/draw.tcl CELL
#
# A planted layout fault must reach the sign-off's own LVS, which the tool's
# build would never let it do, because netgen stops a mismatched build first.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib ogsparse.tcl]

set status [catch {
    set cell [::ogsp::resolve_cell [lindex $argv 0]]
    set info [::ogsp::cell_info $cell]
    set work [::ogsp::build_path faults $cell]
    file delete -force $work
    file mkdir $work
    ::ogsp::draw_cell $info [::ogsp::library_sizes $info] $work
    ::ogsp::install_layout $cell $work
} message]
if {$status} {
    puts stderr "draw: $message"
    exit 1
}
