# ------------------------------------------------------------------------------
# kitref.tcl : kit cells for the characteriser's reference
# ------------------------------------------------------------------------------

proc ::ogsp::kitref_file {} {
    variable root
    return [file join $root signoff kitref.toml]
}

# The cells array of the kit reference's configuration, which is the one list
# of kit cells that the project characterises
proc ::ogsp::kitref_cells {{path ""}} {
    if {$path eq ""} {
        set path [kitref_file]
    }
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set text [read_file $path]
    if {![regexp {(?:^|\n)cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        fail "$path has no cells array"
    }
    regsub -all -line {#.*$} $body "" body
    set cells {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp {^"(sg13g2_\w+)"$} $item -> cell]} {
            fail "$path: '$item' in the cells array is not a kit cell name"
        }
        lappend cells $cell
    }
    if {![llength $cells]} {
        fail "$path lists no cells"
    }
    return $cells
}

proc ::ogsp::kit_liberty {corner} {
    return [file join [kit_root] libs.ref sg13g2_stdcell lib sg13g2_stdcell_[dict get $corner name].lib]
}

# Grid of a kit cell: the kit's own indices, with the first load interval
# split in four at equal ratios. Between the lightest load and the next one
# the delay bends too sharply for a straight line to hold 5%.
proc ::ogsp::kitref_grid {slews loads} {
    set parts 4
    set first [lindex $loads 0]
    set ratio [expr {pow([lindex $loads 1] / $first, 1.0 / $parts)}]
    set grid [list $first]
    for {set part 1} {$part < $parts} {incr part} {
        lappend grid [expr {round($first * pow($ratio, $part) * 1e5) / 1e5}]
    }
    return [list $slews [concat $grid [lrange $loads 1 end]]]
}

# Function, pins, area, footprint and grid of each kit cell, from the kit's
# Liberty of one corner
proc ::ogsp::kitref_infos {cells corner} {
    set path [kit_liberty $corner]
    if {[catch {::ogsp::libread::read $path} library]} {
        fail $library
    }
    set infos {}
    foreach name $cells {
        if {[catch {
            set cell [::ogsp::libread::cell $library $name]
            set inputs [::ogsp::libread::pins $cell input]
            set outputs [::ogsp::libread::pins $cell output]
            set function {}
            foreach output $outputs {
                dict set function $output [::ogsp::libread::attribute \
                    [::ogsp::libread::pin $cell $output] function "pin $output of $name"]
            }
            set arc [lindex [::ogsp::libread::arcs $library $cell] 0]
            if {$arc eq ""} {
                error "$name has no timing in $path"
            }
            set table [dict get $arc cell_rise]
            lassign [kitref_grid [dict get $table index_1] [dict get $table index_2]] slews loads
            set middle [expr {[llength [dict get $table index_1]] / 2}]
            dict create name $name \
                summary "kit cell $name" \
                footprint [::ogsp::libread::attribute $cell cell_footprint] \
                area [::ogsp::libread::number $cell area] \
                inputs $inputs outputs $outputs function $function \
                slews $slews loads $loads \
                select [list [lindex [dict get $table index_1] $middle] [lindex [dict get $table index_2] $middle]]
        } info]} {
            fail "kit reference: $info"
        }
        lappend infos $info
    }
    return $infos
}
