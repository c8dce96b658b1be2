# ------------------------------------------------------------------------------
# arcs.tcl : arcs, side states and their picks
# ------------------------------------------------------------------------------

# ---- cell reading ------------------------------------------------------------

# supply and ground ports
proc ::ogsp::char::rails {info} {
    set supply ""
    set ground ""
    foreach port [dict get $info ports] {
        if {$port in [dict get $info inputs] || $port in [dict get $info outputs]} {
            continue
        }
        if {[regexp -nocase {^(vdd|vpwr|vcc)} $port]} {
            set supply $port
        } elseif {[regexp -nocase {^(vss|vgnd|gnd)} $port]} {
            set ground $port
        } else {
            ::ogsp::spice::fail "[dict get $info name]: port $port is neither a pin nor a rail"
        }
    }
    if {$supply eq "" || $ground eq ""} {
        ::ogsp::spice::fail "[dict get $info name]: ports [dict get $info ports] lack a supply or a ground"
    }
    return [list $supply $ground]
}

# The kit's MOS models are subcircuits, so M lines that name an sg13 MOS model
# are turned into X calls. A .end would cut the including deck short and is
# dropped.
proc ::ogsp::char::read_netlist {path name} {
    if {![file isfile $path] || ![file readable $path]} {
        ::ogsp::spice::fail "$name: cannot read netlist $path"
    }
    set lines [split [::ogsp::spice::read_text $path] \n]

    # logical lines with their continuations
    set statements {}
    foreach line $lines {
        if {[string match +* [string trimleft $line]] && [llength $statements]} {
            lset statements end end+1 $line
        } else {
            lappend statements [list $line]
        }
    }

    set output {}
    set ports {}
    foreach statement $statements {
        set words [regexp -all -inline {\S+} [join [lmap part $statement {
            string trimleft [string trimleft $part] +
        }] " "]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".end"} {
            continue
        }
        if {[string match .option* $first] && [regexp -nocase {\mscale\s*=} [join $statement]]} {
            ::ogsp::spice::fail "$path sets .option scale, which the kit's MOS subcircuits do not take"
        }
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set ports [lmap word [lrange $words 2 end] {
                if {[string match *=* $word] || [string equal -nocase $word params:]} break
                set word
            }]
        }
        if {[string match m* $first] && [regexp -nocase {^sg13_\w+mos$} [lindex $words 5]]} {
            lset statement 0 "X[string trimleft [lindex $statement 0]]"
        }
        lappend output {*}$statement
    }
    if {![llength $ports]} {
        ::ogsp::spice::fail "$path holds no .subckt $name"
    }
    return [list [join $output \n] $ports]
}

# ---- grid --------------------------------------------------------------------

# Slew and load indices of one cell, the library's unless the cell brings its own
proc ::ogsp::char::grid {info} {
    variable slews
    variable loads
    set cellSlews [expr {[dict exists $info slews] ? [dict get $info slews] : $slews}]
    set cellLoads [expr {[dict exists $info loads] ? [dict get $info loads] : $loads}]
    return [list $cellSlews $cellLoads]
}

# Side states are chosen at the cell's own middle point, or at the one it names
proc ::ogsp::char::select_point {info} {
    variable middle
    if {[dict exists $info select]} {
        return [dict get $info select]
    }
    lassign [grid $info] cellSlews cellLoads
    return [list [lindex $cellSlews $middle] [lindex $cellLoads $middle]]
}

# the grid's four corner points, as slew and load pairs
proc ::ogsp::char::corner_points {info} {
    lassign [grid $info] cellSlews cellLoads
    set points {}
    foreach slew [list [lindex $cellSlews 0] [lindex $cellSlews end]] {
        foreach load [list [lindex $cellLoads 0] [lindex $cellLoads end]] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# input states, first name most significant
proc ::ogsp::char::states {names} {
    set count [llength $names]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set state [lindex $names $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $state
    }
    return $result
}

# ---- arcs --------------------------------------------------------------------

# arcs and side-state candidates by output edge
proc ::ogsp::char::arcs {info} {
    set inputs [dict get $info inputs]
    set trees {}
    foreach output [dict get $info outputs] {
        dict set trees $output [::ogsp::liberty::parse [dict get $info function $output]]
    }
    set arcs {}
    foreach output [dict get $info outputs] {
        set tree [dict get $trees $output]
        foreach name [::ogsp::liberty::support $tree] {
            if {$name ni $inputs} {
                ::ogsp::spice::fail "[dict get $info name]: function of $output uses $name, which is not an input"
            }
        }
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]
            set candidates [dict create rise {} fall {}]
            set senses {}
            foreach side [states $others] {
                set low [::ogsp::liberty::evaluate $tree [dict merge $side [list $input 0]]]
                set high [::ogsp::liberty::evaluate $tree [dict merge $side [list $input 1]]]
                if {$low == $high} {
                    continue
                }
                set toggles 0
                dict for {other otherTree} $trees {
                    if {$other ne $output && [::ogsp::liberty::evaluate $otherTree [dict merge $side [list $input 0]]]
                            != [::ogsp::liberty::evaluate $otherTree [dict merge $side [list $input 1]]]} {
                        incr toggles
                    }
                }
                foreach edge {rise fall} {
                    set outEdge [expr {($edge eq "rise") == ($high > $low) ? "rise" : "fall"}]
                    set sense [expr {$edge eq $outEdge ? "positive_unate" : "negative_unate"}]
                    dict lappend candidates $outEdge \
                        [dict create side $side edge $edge sense $sense toggles $toggles]
                    if {$sense ni $senses} {
                        lappend senses $sense
                    }
                }
            }
            if {![llength $senses]} {
                continue
            }

            # Side states that leave the other outputs still come first, so a
            # tie for the slowest goes to one whose energy is this arc's alone
            foreach outEdge {rise fall} {
                dict set candidates $outEdge [lsort -integer -index end \
                    [dict get $candidates $outEdge]]
            }
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            lappend arcs [dict create related_pin $input pin $output sense $sense \
                candidates $candidates]
        }
    }
    return $arcs
}

proc ::ogsp::char::arc_name {arc} {
    return [dict get $arc related_pin]_to_[dict get $arc pin]
}

# Conditions of a non-unate arc, one per sense: the sense, the Liberty when
# over the other inputs and the side states that it allows
proc ::ogsp::char::conditions {arc} {
    if {[dict get $arc sense] ne "non_unate"} {
        return {}
    }
    set result {}
    foreach sense {positive_unate negative_unate} {
        set sides {}
        foreach candidate [dict get $arc candidates rise] {
            if {[dict get $candidate sense] eq $sense} {
                lappend sides [dict get $candidate side]
            }
        }
        if {![llength $sides]} {
            error "non-unate arc [arc_name $arc] has no $sense side state"
        }
        set terms [lmap side $sides {::ogsp::liberty::when [dict keys $side] $side}]
        lappend result [dict create sense $sense when [join $terms |] sides $sides]
    }
    return $result
}

# ---- picks -------------------------------------------------------------------

# slowest side state
proc ::ogsp::char::slowest {delays} {
    variable tie
    if {![llength $delays]} {
        error "no side states to choose from"
    }
    set largest [tcl::mathfunc::max {*}$delays]
    set index 0
    foreach delay $delays {
        if {$delay >= $largest - $tie} {
            return $index
        }
        incr index
    }
}

# Side states that one timing group allows: all of the output edge's for the
# group without when, those of one sense for a when group
proc ::ogsp::char::allowed {arc outEdge role} {
    set indices {}
    set index 0
    foreach candidate [dict get $arc candidates $outEdge] {
        if {$role eq "default" || [dict get $candidate sense] eq $role} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

# Candidates to run on the whole grid for one output edge, by role: default
# is the slowest of all, and a non-unate arc adds the slowest of each sense.
# delays lines up with the edge's candidates and may be empty when there is
# a single candidate.
proc ::ogsp::char::picks {arc outEdge delays} {
    set candidates [dict get $arc candidates $outEdge]
    if {[llength $candidates] == 1} {
        return [dict create default [lindex $candidates 0]]
    }
    if {[llength $delays] != [llength $candidates]} {
        error "[arc_name $arc]: [llength $delays] delays for [llength $candidates] side states"
    }
    set roles default
    if {[dict get $arc sense] eq "non_unate"} {
        lappend roles positive_unate negative_unate
    }
    set result {}
    foreach role $roles {
        set indices [allowed $arc $outEdge $role]
        set pick [slowest [lmap index $indices {lindex $delays $index}]]
        dict set result $role [lindex $candidates [lindex $indices $pick]]
    }
    return $result
}

# Whether a value is greater than the pick's by more than the characteriser's
# own accuracy, so that a parasitic-level difference adds no sweep
proc ::ogsp::char::greater {value pick} {
    variable flipShare
    variable flipTime
    return [expr {$value > $pick + max($flipShare * abs($pick), $flipTime)}]
}

# Corner check of one group's pick. Each of pick and others holds the delay
# and the transition at the grid's corner points, and the result lists the
# positions in others that are greater than the pick at any of them, in
# either figure.
proc ::ogsp::char::flips {pick others} {
    set result {}
    set position 0
    foreach other $others {
        foreach figure {delay transition} {
            set mine [dict get $pick $figure]
            set theirs [dict get $other $figure]
            if {[llength $mine] != [llength $theirs] || ![llength $mine]} {
                error "corner check: [llength $theirs] $figure values against the pick's [llength $mine]"
            }
            set found 0
            foreach value $theirs reference $mine {
                if {[greater $value $reference]} {
                    set found 1
                    break
                }
            }
            if {$found} {
                lappend result $position
                break
            }
        }
        incr position
    }
    return $result
}

# Candidates of one output edge with the roles each serves, so that a state
# picked for two roles runs once. extras adds, by role, the states that the
# corner check found greater than the role's pick.
proc ::ogsp::char::runs_by_candidate {picks {extras {}}} {
    set result {}
    set pairs {}
    dict for {role candidate} $picks {
        lappend pairs $role $candidate
    }
    dict for {role candidates} $extras {
        foreach candidate $candidates {
            lappend pairs $role $candidate
        }
    }
    foreach {role candidate} $pairs {
        set index [lsearch -exact [lmap item $result {lindex $item 0}] $candidate]
        if {$index < 0} {
            lappend result [list $candidate [list $role]]
        } elseif {$role ni [lindex $result $index 1]} {
            lset result $index 1 [concat [lindex $result $index 1] [list $role]]
        }
    }
    return $result
}
