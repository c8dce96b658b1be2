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
    set sizing [dict get $info sizing]
    set sizes [::ogsp::sized_devices $info [dict get $sizing wn] [dict get $sizing wp] [dict get $sizing l]]

    set work [::ogsp::build_path faults $cell]
    file delete -force $work
    file mkdir $work
    ::ogsp::write_file [file join $work driver.tcl] [::ogsp::magic_driver $info $sizes]
    cd $work
    ::ogsp::run_magic $work

    file mkdir [::ogsp::build_path gds] [::ogsp::build_path views lef]
    file copy -force $cell.gds [::ogsp::build_path gds $cell.gds]
    ::ogsp::write_file [::ogsp::build_path views lef $cell.lef] \
        "# $cell.lef : abstract written by ogsparse views layout\n[::ogsp::metal_only_lef [::ogsp::read_file $cell.lef]]"
} message]
if {$status} {
    puts stderr "draw: $message"
    exit 1
}
