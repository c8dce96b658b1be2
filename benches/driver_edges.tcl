#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# driver_edges.tcl : kit reference under other input edges
# ------------------------------------------------------------------------------
#
# usage: tclsh benches/driver_edges.tcl [-edge buffer|mirror|ramp] [-load PF] [-workers N]
# Writes build/kitref/lib as views all does, with the input edge of the try,
# for 'signoff run signoff/kitref.toml' to judge. Reads the netlists that
# 'views all' extracted under build/extracted.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ogsparse.tcl]

proc main {argv} {
    set options [::ogsp::parse_options $argv [dict create -edge buffer \
        -load $::ogsp::driver::load -workers [::ogsp::cores]]]
    set edge [dict get $options -edge]
    if {$edge ni {buffer mirror ramp}} {
        ::ogsp::fail "-edge must be buffer, mirror or ramp, not '$edge'"
    }
    set ::ogsp::driver::load [::ogsp::positive_number -load [dict get $options -load]]
    set extracted [::ogsp::build_path extracted]
    set kitCells [::ogsp::kitref_cells]

    set corners {}
    dict for {name corner} $::ogsp::corners {
        if {$edge eq "ramp"} {
            set edges [::ogsp::driver::ramp]
        } else {
            set edges [::ogsp::driver::record [file join $extracted $::ogsp::driver::cell.spice] $corner \
                [::ogsp::build_path driver_edges driver $name]]
            if {$edge eq "mirror"} {
                dict set edges fall [dict get $edges rise]
            }
        }
        dict set corner edges $edges
        dict set corners $name $corner
    }

    set cells {}
    foreach info [::ogsp::kitref_infos $kitCells [dict get $corners $::ogsp::typical]] {
        dict set info netlist [file join $extracted [dict get $info name].spice]
        lappend cells $info
    }
    set work [::ogsp::build_path driver_edges]
    set results [::ogsp::char::libraries $cells [dict values $corners] $work \
        [dict get $options -workers] ::ogsp::say]
    dict for {name corner} $corners {
        set path [::ogsp::build_path kitref lib kitref_$name.lib]
        ::ogsp::liberty::write $path $corner [dict replace [dict get $results $name] order $kitCells] kitref
        ::ogsp::say "liberty      $path ($edge edge, load [dict get $options -load] pF)"
    }
}

if {[catch {main $argv} message options]} {
    puts stderr "driver edges: $message"
    if {[dict get $options -errorcode] ne "OGSP"} {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
