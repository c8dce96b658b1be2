# ------------------------------------------------------------------------------
# decks.tcl : ngspice decks of the characteriser
# ------------------------------------------------------------------------------

# ---- transient set-up --------------------------------------------------------

# A corner may carry its own time step setting, as the step bench's reference does
proc ::ogsp::char::stepping {corner} {
    if {[dict exists $corner stepping]} {
        return [dict get $corner stepping]
    }
    return $::ogsp::char::stepping
}

# Length of a corner's driver edges in units of their 20 to 80% time
proc ::ogsp::char::edge_length {corner} {
    set edges [edges $corner]
    return [expr {max([lindex [dict get $edges rise] end], [lindex [dict get $edges fall] end])}]
}

proc ::ogsp::char::edges {corner} {
    if {![dict exists $corner edges]} {
        ::ogsp::spice::fail "corner [dict get $corner name] has no driver edges"
    }
    set edges [dict get $corner edges]
    foreach key {shares rise fall} {
        if {![dict exists $edges $key]} {
            ::ogsp::spice::fail "the driver edges of corner [dict get $corner name] lack $key"
        }
    }
    foreach which {rise fall} {
        ::ogsp::driver::check_edge [dict get $edges shares] [dict get $edges $which] \
            "the $which driver edge of corner [dict get $corner name]"
    }
    return $edges
}

# Stop time and largest step in ns for one grid point. Under truncation
# control the largest step is a share of the window. A fixed step follows a
# rough estimate of the output edge instead, because one coarse step over all
# points moves a long chain's delay well past the tolerance.
proc ::ogsp::char::window {slew load {stretch 1} {length 1.6666667} {stepping ""}} {
    variable start
    variable settleBase
    variable settlePerPf
    variable outputBase
    variable outputPerPf
    variable outputRamp
    if {$stepping eq ""} {
        set stepping $::ogsp::char::stepping
    }
    set ramp [expr {$slew * $length}]
    set stop [expr {$start + $ramp + $stretch * ($settleBase + $settlePerPf * $load)}]
    if {[dict get $stepping mode] eq "truncation"} {
        set step [expr {$stop / [dict get $stepping parts]}]
        if {[dict exists $stepping max]} {
            set step [expr {min($step, [dict get $stepping max])}]
        }
        return [list $stop $step]
    }
    set edge [expr {$outputBase + $outputPerPf * $load + $outputRamp * $slew / 0.6}]
    set step [expr {$edge / [dict get $stepping parts]}]
    set step [expr {min([dict get $stepping max], max([dict get $stepping min], $step))}]
    return [list $stop $step]
}

# one grid point, with the stretch of its window
proc ::ogsp::char::run {info slew loads levels {stretch 1} {length 1.6666667} {stepping ""}} {
    lassign [window $slew [tcl::mathfunc::max 0 {*}[dict values $loads]] $stretch $length $stepping] stop step
    set full {}
    foreach output [dict get $info outputs] {
        dict set full $output [expr {[dict exists $loads $output] ? [dict get $loads $output] : 0}]
    }
    return [dict create slew $slew stop $stop step $step loads $full levels $levels stretch $stretch]
}

# the same grid point with a window twice as long
proc ::ogsp::char::lengthen {info corner run} {
    set stretch [longer $info [expr {[dict exists $run stretch] ? [dict get $run stretch] : 1}]]
    return [run $info [dict get $run slew] [dict get $run loads] [dict get $run levels] $stretch \
        [edge_length $corner] [stepping $corner]]
}

# ---- decks -------------------------------------------------------------------

proc ::ogsp::char::net {info port} {
    lassign [rails $info] supply ground
    if {$port eq $supply} {
        return vdd
    }
    if {$port eq $ground} {
        return 0
    }
    return $port
}

# measure names per group kind
proc ::ogsp::char::measures {kind info} {
    set nodes [nodes $info]
    switch -- $kind {
        arc   { return [concat {level_end delay transition charge current_start level_start} \
            [lmap node $nodes {string tolower node_start_$node}] \
            [lmap node $nodes {string tolower node_end_$node}]] }
        pin   { return [concat input_charge [lmap output [dict get $info outputs] {
            string tolower final_$output
        }]] }
        state { return [concat supply [lmap output [dict get $info outputs] {
            string tolower level_$output
        }] [lmap node $nodes {string tolower node_$node}]] }
    }
}

# Points of one input's source for one run, in seconds and volts: the driver
# edge of the input's direction scaled to the run's slew, or its level alone
proc ::ogsp::char::input_points {input edges run vdd} {
    variable start
    lassign [dict get $run levels $input] first last
    set low [expr {$first * $vdd}]
    set high [expr {$last * $vdd}]
    set times [dict get $edges [expr {$first > $last ? "fall" : "rise"}]]
    set points [list 0 $low]
    foreach share [dict get $edges shares] time $times {
        lappend points [expr {($start + $time * [dict get $run slew]) * 1e-9}] \
            [expr {$low + ($high - $low) * $share}]
    }
    return $points
}

# Deck of one job. Each run sets its sources and loads with alter, which keeps
# the parsed circuit, because a reset between runs costs as much as a short
# transient of a large cell. An input that switches in a group gets a PWL
# source, and one that holds its level everywhere a plain one, since each
# corner of a PWL source is a breakpoint that cuts the time step.
proc ::ogsp::char::deck {info corner ports title groups} {
    variable start
    set stepping [stepping $corner]
    set vdd [dict get $corner vdd]
    set name [dict get $info name]
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    set edges [edges $corner]
    set s [list ::ogsp::spice::number]

    set lines [list "* $title" {*}[::ogsp::spice::corner_lines $corner] ".include cell.spice"]
    if {[dict get $stepping mode] eq "truncation"} {
        set options {}
        dict for {key value} [dict get $stepping options] {
            lappend options $key=$value
        }
        lappend lines ".option [join $options { }]"
    }

    # testbench
    set switching {}
    foreach group $groups {
        if {[dict exists $group input]} {
            lappend switching [dict get $group input]
        }
    }
    lappend lines "Vsupply vdd 0 [{*}$s $vdd]"
    foreach input $inputs {
        if {$input in $switching} {
            lappend lines "Vin_$input $input 0 pwl(0 0 1e-9 0)"
        } else {
            lappend lines "Vin_$input $input 0 0"
        }
    }
    lappend lines "Xcell [join [lmap port $ports {net $info $port}] { }] $name"
    foreach output $outputs {
        lappend lines "Cload_$output $output 0 1e-18"
    }

    # control
    lappend lines ".control" "set num_threads=1" \
        "let half = [{*}$s [expr {0.5 * $vdd}]]" \
        "let low = [{*}$s [expr {0.2 * $vdd}]]" \
        "let high = [{*}$s [expr {0.8 * $vdd}]]" \
        "let t_start = [{*}$s [expr {$start * 1e-9}]]" \
        "let run = 0"
    foreach group $groups {
        foreach run [dict get $group runs] {
            lappend lines {*}[run_lines $info $vdd $edges $switching $group $run]
        }
    }
    lappend lines "echo $::ogsp::spice::endMark" ".endc" ".end" ""
    return [join $lines \n]
}

proc ::ogsp::char::run_lines {info vdd edges switching group run} {
    set s [list ::ogsp::spice::number]
    set lines {}
    foreach input [dict get $info inputs] {
        if {$input in $switching} {
            set points [lmap value [input_points $input $edges $run $vdd] {{*}$s $value}]
            lappend lines "alter @vin_[string tolower $input]\[pwl\] = \[ [join $points { }] \]"
        } else {
            lappend lines "alter vin_[string tolower $input] = [{*}$s [expr {[lindex [dict get $run levels $input] 0] * $vdd}]]"
        }
    }
    foreach output [dict get $info outputs] {
        set load [expr {max(1e-18, [dict get $run loads $output] * 1e-12)}]
        lappend lines "alter cload_[string tolower $output] = [{*}$s $load]"
    }
    if {[dict get $group kind] eq "state"} {
        lappend lines "op" "echo $::ogsp::spice::runMark \$&run" \
            "let supply = -i(vsupply)" "print supply"
        foreach output [dict get $info outputs] {
            lappend lines "let level_$output = v($output)" "print level_$output"
        }
        foreach node [nodes $info] {
            lappend lines "let node_$node = v(xcell.$node)" "print node_$node"
        }
    } else {
        set step [{*}$s [expr {[dict get $run step] * 1e-9}]]
        set stop [dict get $run stop]
        lappend lines "tran $step [{*}$s [expr {$stop * 1e-9}]] 0 $step" \
            "let now_end = [{*}$s [expr {($stop - [dict get $run step]) * 1e-9}]]" \
            "echo $::ogsp::spice::runMark \$&run"
        lappend lines {*}[measure_lines [dict get $group kind] $group $vdd [nodes $info]]
    }
    lappend lines "destroy all" "let run = run + 1"
    return $lines
}

proc ::ogsp::char::measure_lines {kind group vdd {nodes {}}} {
    variable settled
    set input [dict get $group input]
    set edge [dict get $group edge]
    if {$kind eq "pin"} {
        set lines [list "  meas tran input_charge integ i(vin_$input) from=0 to=\$&now_end"]
        foreach output [dict get $group outputs] {
            lappend lines "  meas tran final_$output find v($output) at=\$&now_end"
        }
        return $lines
    }
    set output [dict get $group output]
    set outEdge [dict get $group outEdge]
    lassign [expr {$outEdge eq "rise" ? {low high} : {high low}}] first last
    set rail [expr {$outEdge eq "rise" ? $vdd : 0}]
    set margin [::ogsp::spice::number [expr {$settled * $vdd}]]

    # An output still on its way would fail the crossing measures and end the
    # session, so such a run is only marked short and run again later.
    set lines [list \
        "  meas tran level_end find v($output) at=\$&now_end" \
        "  if abs(level_end - [::ogsp::spice::number $rail]) > $margin" \
        "    echo $::ogsp::spice::shortMark" \
        "  else" \
        "    meas tran delay trig v($input) val=\$&half $edge=1 targ v($output) val=\$&half $outEdge=last" \
        "    meas tran transition trig v($output) val=\$&$first $outEdge=last targ v($output) val=\$&$last $outEdge=last" \
        "    meas tran charge integ i(vsupply) from=\$&t_start to=\$&now_end" \
        "    meas tran current_start find i(vsupply) at=\$&t_start" \
        "    meas tran level_start find v($output) at=\$&t_start"]
    foreach node $nodes {
        lappend lines \
            "    meas tran node_start_$node find v(xcell.$node) at=\$&t_start" \
            "    meas tran node_end_$node find v(xcell.$node) at=\$&now_end"
    }
    lappend lines "  end"
    return $lines
}
