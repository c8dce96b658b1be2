# ------------------------------------------------------------------------------
# compare.tcl : library cells against their kit equivalents
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] libread.tcl]

namespace eval ::ogsp::compare {
    variable units {time_unit 1ns voltage_unit 1V leakage_power_unit 1pW}
}

# ---- reading -------------------------------------------------------------------

# Every figure is taken in ns, pF, V and pW, so a library in other units stops
# the comparison rather than be converted.
proc ::ogsp::compare::open_library {path} {
    variable units
    set library [::ogsp::libread::read $path]
    dict for {name expected} $units {
        set value [::ogsp::libread::attribute $library $name $path]
        if {[string tolower $value] ne [string tolower $expected]} {
            error "$path: $name is '$value', not $expected"
        }
    }
    set capacitance [join [lindex [::ogsp::libread::attribute $library capacitive_load_unit $path] 0] ,]
    if {[string tolower $capacitance] ne "1,pf"} {
        error "$path: capacitive_load_unit is ($capacitance), not (1,pf)"
    }
    return $library
}

# A point outside the indices would be extrapolated, so it stops the read.
proc ::ogsp::compare::read_point {library group owner slew load} {
    set table [::ogsp::libread::table $library $group]
    foreach key {index_1 index_2} value [list $slew $load] {
        set index [dict get $table $key]
        if {$value < [lindex $index 0] || $value > [lindex $index end]} {
            error "$owner [dict get $group type] spans $key [lindex $index 0] to [lindex $index end], which leaves out $value"
        }
    }
    return [::ogsp::libread::lookup $table $slew $load]
}

proc ::ogsp::compare::first {group type owner} {
    set found [lindex [::ogsp::libread::children $group $type] 0]
    if {$found eq ""} {
        error "$owner has no $type"
    }
    return $found
}

proc ::ogsp::compare::condition {group} {
    if {[dict exists $group attributes when]} {
        return [dict get $group attributes when]
    }
    return ""
}

# ---- figures -------------------------------------------------------------------

# Area, mean leakage, worst delay at one point, and the energy in fJ of the
# arc that sets it. Energy is empty when the cell holds no internal power.
proc ::ogsp::compare::cell_figures {library name slew load} {
    set cell [::ogsp::libread::cell $library $name]
    set figures [dict create \
        area    [::ogsp::libread::number $cell area "cell $name"] \
        leakage [::ogsp::libread::number $cell cell_leakage_power "cell $name"] \
        delay   "" \
        energy  ""]

    # worst arc
    set worst ""
    foreach pin [::ogsp::libread::children $cell pin] {
        set output [lindex [dict get $pin args] 0]
        foreach timing [::ogsp::libread::children $pin timing] {
            set related [::ogsp::libread::attribute $timing related_pin "timing of $name pin $output"]
            set arc "$related to $output"
            if {[condition $timing] ne ""} {
                append arc " when [condition $timing]"
            }
            foreach type {cell_rise cell_fall} {
                set delay [read_point $library [first $timing $type "$name $arc"] "$name $arc" $slew $load]
                if {$worst eq "" || $delay > [dict get $figures delay]} {
                    set worst [list $pin $related [condition $timing]]
                    dict set figures delay $delay
                    dict set figures arc "$arc, [string range $type 5 end]"
                }
            }
        }
    }
    if {$worst eq ""} {
        error "cell $name has no timing"
    }

    # energy of that arc
    set held 0
    foreach candidate [::ogsp::libread::children $cell pin] {
        incr held [llength [::ogsp::libread::children $candidate internal_power]]
    }
    if {!$held} {
        return $figures
    }
    lassign $worst pin related when
    foreach power [::ogsp::libread::children $pin internal_power] {
        if {[::ogsp::libread::attribute $power related_pin "internal_power of $name"] eq $related
                && [condition $power] eq $when} {
            set owner "$name internal_power of [dict get $figures arc]"
            set energy 0.0
            foreach type {rise_power fall_power} {
                set energy [expr {$energy + [read_point $library [first $power $type $owner] $owner $slew $load]}]
            }
            dict set figures energy [expr {$energy * 1e3}]
            return $figures
        }
    }
    error "cell $name has no internal_power for its worst arc, [dict get $figures arc]"
}

# Kit cells that stand in together add their area, leakage and energy, and
# the slower of them sets the delay.
proc ::ogsp::compare::combine {named} {
    set total [dict create area 0.0 leakage 0.0 delay "" energy 0.0 arc ""]
    foreach {name figures} $named {
        foreach key {area leakage} {
            dict set total $key [expr {[dict get $total $key] + [dict get $figures $key]}]
        }
        if {[dict get $figures energy] eq "" || [dict get $total energy] eq ""} {
            dict set total energy ""
        } else {
            dict set total energy [expr {[dict get $total energy] + [dict get $figures energy]}]
        }
        if {[dict get $total delay] eq "" || [dict get $figures delay] > [dict get $total delay]} {
            dict set total delay [dict get $figures delay]
            dict set total arc "$name [dict get $figures arc]"
        }
    }
    return $total
}

# ---- document ------------------------------------------------------------------

proc ::ogsp::compare::value {figure number} {
    if {$number eq ""} {
        return "not given"
    }
    return [format [dict get {area %.2f delay %.4f leakage %.1f energy %.2f ratio %.2f} $figure] $number]
}

proc ::ogsp::compare::ratio {figure ours kit} {
    set ours [dict get $ours $figure]
    set kit [dict get $kit $figure]
    if {$ours eq "" || $kit eq "" || $kit == 0} {
        return "not given"
    }
    return [value ratio [expr {$ours / $kit}]]
}

proc ::ogsp::compare::list_table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set mark "*"
        foreach item $row {
            lappend lines "   $mark - $item"
            set mark " "
        }
    }
    return [join $lines \n]
}

proc ::ogsp::compare::heading {text mark {over 0}} {
    set rule [string repeat $mark [string length $text]]
    return [expr {$over ? "$rule\n$text\n$rule" : "$text\n$rule"}]
}

# The document from the figures of every corner. Figures are held per corner
# and cell as a dict of ours, shipped and like.
proc ::ogsp::compare::document {run pairs corners figures sources slew load} {
    set units {area um2 delay ns leakage pW energy fJ}
    set names {area Area delay {Worst delay} leakage {Mean leakage} energy {Energy of the worst arc}}
    set cells [dict keys [dict get $figures [lindex $corners 0]]]
    set parts [list [heading "Kit comparison" = 1]]

    lappend parts "The ogsparse cells are set here against the sg13g2_stdcell cells that do the same logic. A kit equivalent of two cells counts both areas, both leakages and both energies, and the slower of the two sets its delay. Every figure of the kit is given twice. The shipped figures come from the kit's own Liberty, and the like-for-like figures from the Liberty that the project's characteriser writes for the kit cells, with the same decks and extraction as the ogsparse cells. A ratio is the ogsparse figure over the kit figure, so a ratio below 1 favours ogsparse."
    lappend parts "This document is written by the generator doc/kit_comparison.tcl from the run \"$run\"."

    # equivalents
    lappend parts [heading "1 Equivalents" =]
    lappend parts "The kit equivalent of each cell is listed in the following table."
    lappend parts [list_table "30 70" {Cell {Kit equivalent}} [lmap cell $cells {
        list $cell [join [dict get $pairs $cell] " and "]
    }]]

    # figures
    lappend parts [heading "2 Figures" =]
    lappend parts "Every timing figure is read at an input slew of $slew ns and a load of $load pF, with bilinear interpolation between the grid points, because the drive-2 cells have load indices of their own. A table whose indices do not span this point stops the comparison. The figures are defined in the following table."
    lappend parts [list_table "25 10 65" {Figure Unit Definition} [list \
        [list Area um2 "Cell area from the Liberty"] \
        [list {Worst delay} ns "Largest cell_rise or cell_fall over every timing group of the cell"] \
        [list {Mean leakage} pW "cell_leakage_power, the mean over the input states"] \
        [list {Energy of the worst arc} fJ "rise_power plus fall_power of the internal_power group that matches the timing group of the worst delay, by related pin and condition"]]]

    # corners
    set number 2
    foreach corner $corners {
        incr number
        lappend parts [heading "$number Corner $corner" =]
        lappend parts "The figures at $corner are given in the following table."
        set rows {}
        foreach cell $cells {
            set entry [dict get $figures $corner $cell]
            foreach figure {area delay leakage energy} {
                lappend rows [list $cell "[dict get $names $figure] ([dict get $units $figure])" \
                    [value $figure [dict get $entry ours $figure]] \
                    [value $figure [dict get $entry shipped $figure]] \
                    [ratio $figure [dict get $entry ours] [dict get $entry shipped]] \
                    [value $figure [dict get $entry like $figure]] \
                    [ratio $figure [dict get $entry ours] [dict get $entry like]]]
            }
        }
        lappend parts [list_table "14 22 12 14 10 16 12" \
            {Cell Figure ogsparse {Kit, shipped} Ratio {Kit, like for like} Ratio} $rows]
    }

    # worst arcs
    incr number
    lappend parts [heading "$number Worst arcs" =]
    lappend parts "The arc that sets each worst delay, and whose energy is given, is listed in the following table."
    set rows {}
    foreach corner $corners {
        foreach cell $cells {
            set entry [dict get $figures $corner $cell]
            lappend rows [list $corner $cell [dict get $entry ours arc] \
                [dict get $entry shipped arc] [dict get $entry like arc]]
        }
    }
    lappend parts [list_table "16 12 24 24 24" {Corner Cell ogsparse {Kit, shipped} {Kit, like for like}} $rows]

    # sources
    incr number
    lappend parts [heading "$number Sources" =]
    lappend parts "The figures were read from the Liberty files in the following table."
    set rows {}
    foreach corner $corners {
        foreach {label key} {ogsparse ours {Kit, shipped} shipped {Kit, like for like} like} {
            lappend rows [list $corner $label ``[dict get $sources $corner $key]``]
        }
    }
    lappend parts [list_table "20 20 60" {Corner Library File} $rows]
    return "[join $parts \n\n]\n"
}
