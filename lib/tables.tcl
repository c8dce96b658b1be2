# ------------------------------------------------------------------------------
# tables.tcl : run checks and table assembly
# ------------------------------------------------------------------------------

# ---- internal nodes ----------------------------------------------------------

# A cell may name internal nodes with their functions, such as the output of a
# transmission gate. Each must sit at the rail its function gives in every
# leakage state and at both ends of every transient, so a node that floats or
# loses a threshold, or a window that closes before it settles, is caught.
proc ::ogsp::char::nodes {info} {
    if {![dict exists $info nodes]} {
        return {}
    }
    return [dict keys [dict get $info nodes]]
}

proc ::ogsp::char::check_nodes {info} {
    set cell [dict get $info name]
    if {![dict exists $info nodes]} {
        return
    }
    dict for {node function} [dict get $info nodes] {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $node]} {
            ::ogsp::spice::fail "$cell: internal node '$node' is not a plain net name"
        }
        if {[catch {::ogsp::liberty::parse $function} tree]} {
            ::ogsp::spice::fail "$cell: internal node $node: $tree"
        }
        foreach name [::ogsp::liberty::support $tree] {
            if {$name ni [dict get $info inputs]} {
                ::ogsp::spice::fail "$cell: function of internal node $node uses $name, which is not an input"
            }
        }
        if {[dict exists $info prepared] && ![regexp -nocase "(^|\\s)${node}(\\s|\$)" [dict get $info prepared]]} {
            ::ogsp::spice::fail "$cell: internal node $node is not a net of its netlist"
        }
    }
}

# Input levels at the start or the end of a run
proc ::ogsp::char::run_state {run moment} {
    set state {}
    dict for {name levels} [dict get $run levels] {
        dict set state $name [lindex $levels [expr {$moment eq "start" ? 0 : 1}]]
    }
    return $state
}

# Nodes off the rail their function gives, as a list of node and level
proc ::ogsp::char::nodes_off {info vdd state values prefix} {
    variable settled
    set off {}
    if {![dict exists $info nodes]} {
        return $off
    }
    dict for {node function} [dict get $info nodes] {
        set expected [::ogsp::liberty::evaluate [::ogsp::liberty::parse $function] $state]
        set level [dict get $values [string tolower ${prefix}_$node]]
        if {abs($level - $expected * $vdd) > $settled * $vdd} {
            lappend off $node $level $expected
        }
    }
    return $off
}

# ---- run checks --------------------------------------------------------------

# window length check of one run, on the output and on the internal nodes
proc ::ogsp::char::run_unsettled {info vdd group run values} {
    variable settled
    set rail [expr {[dict get $group outEdge] eq "rise" ? $vdd : 0.0}]
    if {[dict exists $values short]} {
        return 1
    }
    if {abs([dict get $values level_end] - $rail) > $settled * $vdd} {
        return 1
    }
    if {[llength [nodes $info]]
            && [llength [nodes_off $info $vdd [run_state $run end] $values node_end]]} {
        return 1
    }
    return 0
}

# window length check of one pin capacitance run: every output on the rail
# that its function gives at the inputs' final levels
proc ::ogsp::char::pin_unsettled {info vdd group run values} {
    variable settled
    set final {}
    dict for {name levels} [dict get $run levels] {
        dict set final $name [lindex $levels 1]
    }
    foreach output [dict get $info outputs] {
        set expected [::ogsp::liberty::evaluate \
            [::ogsp::liberty::parse [dict get $info function $output]] $final]
        set level [dict get $values [string tolower final_$output]]
        if {abs($level - $expected * $vdd) > $settled * $vdd} {
            return 1
        }
    }
    return 0
}

# The task again with a window twice as long for each run that has not
# settled by the check given, and the measures of the others kept as known,
# or nothing when every run has settled
proc ::ogsp::char::settle_again {info corner task measures {check ::ogsp::char::run_unsettled}} {
    set vdd [dict get $corner vdd]
    set index 0
    set again 0
    set groups {}
    foreach group [dict get $task groups] {
        set runs {}
        set known {}
        foreach run [dict get $group runs] {
            set values [lindex $measures $index]
            incr index
            if {[{*}$check $info $vdd $group $run $values]} {
                lappend runs [lengthen $info $corner $run]
                lappend known {}
                incr again
            } else {
                lappend runs $run
                lappend known $values
            }
        }
        lappend groups [dict replace $group runs $runs known $known]
    }
    if {!$again} {
        return {}
    }
    set label [dict get $task label]
    if {![string match "*, longer windows" $label]} {
        append label ", longer windows"
    }
    return [dict replace $task groups $groups runs $again label $label]
}

proc ::ogsp::char::longer {info stretch} {
    variable maxStretch
    if {$stretch >= $maxStretch} {
        error "[dict get $info name]: an output has not settled within a window $stretch times the usual length"
    }
    return [expr {$stretch * 2}]
}

# output rail check
proc ::ogsp::char::check_arc_run {info corner arc outEdge values} {
    variable settled
    set vdd [dict get $corner vdd]
    set output [dict get $arc pin]
    lassign [expr {$outEdge eq "rise" ? {0 1} : {1 0}}] first last
    foreach {key rail} [list level_start $first level_end $last] {
        set level [dict get $values $key]
        if {abs($level - $rail * $vdd) > $settled * $vdd} {
            set moment [expr {$key eq "level_start" ? "starts" : "ends"}]
            error "[dict get $info name]: $output $moment at [format %.4g $level] V, not at [format %.4g [expr {$rail * $vdd}]] V, for the $outEdge edge of [arc_name $arc]"
        }
    }
    if {[dict get $values transition] <= 0} {
        error "[dict get $info name]: $output has a transition of [dict get $values transition] s for the $outEdge edge of [arc_name $arc]"
    }
}

# internal node check at both ends of one run
proc ::ogsp::char::check_arc_nodes {info corner arc run values} {
    set vdd [dict get $corner vdd]
    foreach {moment prefix} {start node_start end node_end} {
        set state [run_state $run $moment]
        foreach {node level expected} [nodes_off $info $vdd $state $values $prefix] {
            set verb [expr {$moment eq "start" ? "starts" : "ends"}]
            error "[dict get $info name]: internal node $node $verb at [format %.4g $level] V, but its function gives $expected, in a run of [arc_name $arc] from [::ogsp::liberty::when [dict keys $state] [run_state $run start]]"
        }
    }
}

# ---- arc tables --------------------------------------------------------------

proc ::ogsp::char::rows {values size} {
    set rows {}
    for {set first 0} {$first < [llength $values]} {incr first $size} {
        lappend rows [lrange $values $first [expr {$first + $size - 1}]]
    }
    return $rows
}

# delay, transition and internal energy of one arc run, in ns and pJ
proc ::ogsp::char::run_figures {info corner arc outEdge run values} {
    variable start
    set vdd [dict get $corner vdd]
    check_arc_run $info $corner $arc $outEdge $values
    check_arc_nodes $info $corner $arc $run $values
    set window [expr {([dict get $run stop] - [dict get $run step] - $start) * 1e-9}]
    set supply [expr {-[dict get $values charge] * $vdd}]
    set leakage [expr {-[dict get $values current_start] * $vdd * $window}]
    set load 0.0
    if {$outEdge eq "rise"} {
        set load [expr {[dict get $run loads [dict get $arc pin]] * 1e-12 * $vdd * $vdd}]
    }
    return [list [expr {[dict get $values delay] * 1e9}] \
        [expr {[dict get $values transition] * 1e9}] \
        [expr {($supply - $leakage - $load) * 1e12}]]
}

# Tables of one group's runs
proc ::ogsp::char::group_tables {info corner arc group measures indexName} {
    upvar 1 $indexName index
    set outEdge [dict get $group outEdge]
    set size [llength [lindex [grid $info] 1]]
    set delay {}
    set transition {}
    set energy {}
    foreach run [dict get $group runs] {
        lassign [run_figures $info $corner $arc $outEdge $run [lindex $measures $index]] \
            runDelay runTransition runEnergy
        incr index
        lappend delay $runDelay
        lappend transition $runTransition
        lappend energy $runEnergy
    }
    set candidate [dict get $group candidate]
    return [dict create \
        side_$outEdge [dict get $candidate side] \
        input_$outEdge [dict get $candidate edge] \
        cell_$outEdge [rows $delay $size] \
        ${outEdge}_transition [rows $transition $size] \
        ${outEdge}_power [rows $energy $size]]
}

# The greatest value of each table at each point, over the tables of the
# side states that one timing group holds. The side state named is the first's.
proc ::ogsp::char::greatest {tablesList} {
    set result [lindex $tablesList 0]
    foreach tables [lrange $tablesList 1 end] {
        dict for {key table} $tables {
            if {![string match side_* $key] && ![string match input_* $key]} {
                dict set result $key [lmap mine [dict get $result $key] theirs $table {
                    lmap a $mine b $theirs {expr {max($a, $b)}}
                }]
            }
        }
    }
    return $result
}

proc ::ogsp::char::arc_done {info corner workdir arc job measures} {
    variable store
    set groups [dict get $job groups]
    set again [settle_again $info $corner $job $measures]
    if {$again ne ""} {
        return [list $again]
    }
    set cell [dict get $info name]

    # tables of each side state, gathered by the roles it serves
    set index 0
    set byRole {}
    foreach group $groups {
        set tables [group_tables $info $corner $arc $group $measures index]
        foreach role [dict get $group roles] {
            dict lappend byRole [dict get $group outEdge],$role $tables
        }
    }

    set entry [dict create related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
        sense [dict get $arc sense]]
    set bySense {}
    dict for {key tablesList} $byRole {
        lassign [split $key ,] outEdge role
        set tables [greatest $tablesList]
        if {$role eq "default"} {
            set entry [dict merge $entry $tables]
            if {[dict exists $arc delays $outEdge]} {
                dict set entry select_$outEdge [dict get $arc delays $outEdge]
            }
        } else {
            dict set bySense $role [dict merge \
                [expr {[dict exists $bySense $role] ? [dict get $bySense $role] : {}}] $tables]
        }
        if {[llength $tablesList] > 1} {
            dict set entry swept $outEdge $role [llength $tablesList]
        }
    }
    set conditions {}
    foreach condition [conditions $arc] {
        lappend conditions [dict merge [dict remove $condition sides] \
            [dict get $bySense [dict get $condition sense]]]
    }
    if {[llength $conditions]} {
        dict set entry conditions $conditions
    }
    dict set store [dict get $corner name] $cell arcs [arc_name $arc] $entry
    return {}
}

# ---- pins and leakage --------------------------------------------------------

proc ::ogsp::char::pin_done {info corner workdir input job measures} {
    variable store
    set vdd [dict get $corner vdd]
    set groups [dict get $job groups]
    set again [settle_again $info $corner $job $measures ::ogsp::char::pin_unsettled]
    if {$again ne ""} {
        return [list $again]
    }

    set index 0
    set pin {}
    foreach group $groups {
        set edge [dict get $group edge]
        set total 0.0
        foreach run [dict get $group runs] {
            set delivered [expr {-[dict get [lindex $measures $index] input_charge]}]
            incr index
            if {($edge eq "rise") != ($delivered > 0)} {
                error "[dict get $info name]: input $input draws charge of the wrong sign ($delivered C) on a $edge edge"
            }
            set total [expr {$total + abs($delivered)}]
        }
        set count [llength [dict get $group runs]]
        dict set pin ${edge}_capacitance [expr {$total / $count / $vdd * 1e12}]
    }
    dict set pin capacitance [expr {([dict get $pin rise_capacitance] + [dict get $pin fall_capacitance]) / 2.0}]
    dict set store [dict get $corner name] [dict get $info name] pins $input $pin
    return {}
}

proc ::ogsp::char::leakage_done {info corner job measures} {
    variable store
    variable settled
    set vdd [dict get $corner vdd]
    set cell [dict get $info name]
    set inputs [dict get $info inputs]
    set states {}
    set total 0.0
    foreach state [states $inputs] values $measures {
        set when [::ogsp::liberty::when $inputs $state]
        foreach output [dict get $info outputs] {
            set expected [::ogsp::liberty::evaluate \
                [::ogsp::liberty::parse [dict get $info function $output]] $state]
            set level [dict get $values [string tolower level_$output]]
            if {abs($level - $expected * $vdd) > $settled * $vdd} {
                error "$cell: $output sits at [format %.4g $level] V when $when, but its function gives $expected"
            }
        }
        foreach {node level expected} [nodes_off $info $vdd $state $values node] {
            error "$cell: internal node $node sits at [format %.4g $level] V when $when, but its function gives $expected"
        }
        set supply [dict get $values supply]
        if {$supply <= 0} {
            error "$cell: supply current is $supply A when $when"
        }
        set power [expr {$supply * $vdd * 1e12}]
        lappend states [dict create when $when value $power]
        set total [expr {$total + $power}]
    }
    dict set store [dict get $corner name] $cell leakage $states
    dict set store [dict get $corner name] $cell cell_leakage [expr {$total / [llength $states]}]
    return {}
}
