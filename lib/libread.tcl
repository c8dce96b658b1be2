# ------------------------------------------------------------------------------
# libread.tcl : Liberty reader for comparisons and kit cells
# ------------------------------------------------------------------------------

namespace eval ::ogsp::libread {}

# ---- parsing -------------------------------------------------------------------

# A group is a dict of type, args, attributes (simple and complex, by name) and
# its groups in file order. Any text that is not Liberty stops the read.
proc ::ogsp::libread::parse {text {source Liberty}} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set tokens [regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set position 0
    set groups [body $tokens position $source 0]
    if {[llength $groups] != 1} {
        error "$source: holds [llength $groups] top groups, not one library"
    }
    return [lindex $groups 0]
}

proc ::ogsp::libread::word {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Statements up to a closing brace, or to the end at depth 0
proc ::ogsp::libread::body {tokens positionName source depth {groupName ""}} {
    upvar 1 $positionName position
    set attributes {}
    set groups {}
    set count [llength $tokens]
    while {$position < $count} {
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            if {!$depth} {
                error "$source: '\}' without a group"
            }
            incr position
            return [list $attributes $groups]
        }
        if {$token in {( ) \{ : ; ,}} {
            error "$source: unexpected '$token' in $groupName"
        }
        set name $token
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value {}
            while {$position < $count && [lindex $tokens $position] ni {; \}}} {
                lappend value [word [lindex $tokens $position]]
                incr position
            }
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
            dict set attributes $name [join $value " "]
        } elseif {$next eq "("} {
            incr position
            set args {}
            while {$position < $count && [lindex $tokens $position] ne ")"} {
                set item [lindex $tokens $position]
                if {$item ne ","} {
                    lappend args [word $item]
                }
                incr position
            }
            if {$position >= $count} {
                error "$source: '$name (' is never closed"
            }
            incr position
            set after [lindex $tokens $position]
            if {$after eq "\{"} {
                incr position
                lassign [body $tokens position $source [expr {$depth + 1}] "$name ($args)"] inner children
                lappend groups [dict create type $name args $args attributes $inner groups $children]
            } else {
                if {$after eq ";"} {
                    incr position
                }
                dict lappend attributes $name $args
            }
        } else {
            error "$source: '$name' is followed by '$next', not ':' or '('"
        }
    }
    if {$depth} {
        error "$source: $groupName is cut off before its '\}'"
    }
    return $groups
}

# ---- reading -------------------------------------------------------------------

proc ::ogsp::libread::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read Liberty $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set library [parse $text $path]
    if {[dict get $library type] ne "library"} {
        error "$path: top group is [dict get $library type], not library"
    }
    dict set library path $path
    return $library
}

proc ::ogsp::libread::children {group type} {
    return [lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        set child
    }]
}

proc ::ogsp::libread::attribute {group name {owner ""}} {
    if {![dict exists $group attributes $name]} {
        if {$owner eq ""} {
            set owner "[dict get $group type] ([join [dict get $group args] ,])"
        }
        error "$owner has no $name"
    }
    return [dict get $group attributes $name]
}

proc ::ogsp::libread::number {group name {owner ""}} {
    set value [attribute $group $name $owner]
    if {![string is double -strict $value]} {
        error "[dict get $group type] ([join [dict get $group args] ,]): $name '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc ::ogsp::libread::cell {library name} {
    foreach cell [children $library cell] {
        if {[lindex [dict get $cell args] 0] eq $name} {
            return $cell
        }
    }
    error "[dict get $library path] has no cell $name"
}

proc ::ogsp::libread::pins {cell direction} {
    set names {}
    foreach pin [children $cell pin] {
        if {[dict exists $pin attributes direction] && [dict get $pin attributes direction] eq $direction} {
            lappend names [lindex [dict get $pin args] 0]
        }
    }
    return $names
}

proc ::ogsp::libread::pin {cell name} {
    foreach pin [children $cell pin] {
        if {[lindex [dict get $pin args] 0] eq $name} {
            return $pin
        }
    }
    error "cell [lindex [dict get $cell args] 0] has no pin $name"
}

# ---- tables --------------------------------------------------------------------

# A table as a dict of index_1, index_2 and values rows. A table that takes
# its indices from its template gets them from the library.
proc ::ogsp::libread::table {library group} {
    set owner "[dict get $group type] ([join [dict get $group args] ,])"
    set template [lindex [dict get $group args] 0]
    set indices {}
    foreach key {index_1 index_2} {
        if {[dict exists $group attributes $key]} {
            dict set indices $key [numbers [join [lindex [dict get $group attributes $key] 0] ,] $owner]
        } else {
            set found 0
            foreach type {lu_table_template power_lut_template} {
                foreach candidate [children $library $type] {
                    if {[lindex [dict get $candidate args] 0] eq $template \
                            && [dict exists $candidate attributes $key]} {
                        dict set indices $key [numbers [join [lindex [dict get $candidate attributes $key] 0] ,] $owner]
                        set found 1
                    }
                }
            }
            if {!$found} {
                error "$owner has no $key and its template $template gives none"
            }
        }
    }
    dict for {key index} $indices {
        foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
            if {$high <= $low} {
                error "$owner: $key does not rise from $low to $high"
            }
        }
    }
    if {![dict exists $group attributes values]} {
        error "$owner has no values"
    }
    set rows [lmap row [lindex [dict get $group attributes values] 0] {numbers $row $owner}]
    set width [llength [dict get $indices index_2]]
    if {[llength $rows] != [llength [dict get $indices index_1]]} {
        error "$owner has [llength $rows] rows for [llength [dict get $indices index_1]] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "$owner has a row of [llength $row] values for $width index_2 values"
        }
    }
    return [dict create index_1 [dict get $indices index_1] index_2 [dict get $indices index_2] values $rows]
}

proc ::ogsp::libread::numbers {text owner} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "$owner: '$item' is not a number"
        }
        lappend values [expr {double($item)}]
    }
    return $values
}

# Bilinear interpolation, and straight extrapolation past the ends, as a
# timer reads a table
proc ::ogsp::libread::lookup {table slew load} {
    lassign [bracket [dict get $table index_1] $slew] row1 row2 rowShare
    lassign [bracket [dict get $table index_2] $load] column1 column2 columnShare
    set values [dict get $table values]
    set low [expr {[lindex $values $row1 $column1] * (1 - $columnShare) + [lindex $values $row1 $column2] * $columnShare}]
    set high [expr {[lindex $values $row2 $column1] * (1 - $columnShare) + [lindex $values $row2 $column2] * $columnShare}]
    return [expr {$low * (1 - $rowShare) + $high * $rowShare}]
}

proc ::ogsp::libread::bracket {index value} {
    set last [expr {[llength $index] - 1}]
    if {$last == 0} {
        return {0 0 0.0}
    }
    set lower 0
    while {$lower < $last - 1 && $value > [lindex $index [expr {$lower + 1}]]} {
        incr lower
    }
    set upper [expr {$lower + 1}]
    set x1 [lindex $index $lower]
    set x2 [lindex $index $upper]
    return [list $lower $upper [expr {($value - $x1) / ($x2 - $x1)}]]
}

# Timing groups of a cell as dicts of related_pin, pin, sense and tables
proc ::ogsp::libread::arcs {library cell} {
    set arcs {}
    set name [lindex [dict get $cell args] 0]
    foreach pin [children $cell pin] {
        foreach timing [children $pin timing] {
            set arc [dict create pin [lindex [dict get $pin args] 0] \
                related_pin [attribute $timing related_pin "timing of $name"] \
                sense [expr {[dict exists $timing attributes timing_sense] ? [dict get $timing attributes timing_sense] : ""}]]
            foreach group [dict get $timing groups] {
                set type [dict get $group type]
                if {$type in {cell_rise cell_fall rise_transition fall_transition}} {
                    dict set arc $type [table $library $group]
                }
            }
            lappend arcs $arc
        }
    }
    return $arcs
}
