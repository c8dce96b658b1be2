# ------------------------------------------------------------------------------
# characterise.tcl : ngspice characterisation of the library cells
# ------------------------------------------------------------------------------

namespace eval ::ogsp::char {
    # grid in ns and pF
    variable slews  {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads  {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable middle 3

    # transient window and step, ns and ns/pF
    variable start       0.01
    variable settleBase  0.5
    variable settlePerPf 40.0
    variable outputBase  0.01
    variable outputPerPf 4.0
    variable outputRamp  0.03
    variable stepParts   40
    variable stepMin     0.0002
    variable stepMax     0.025

    # An output must end within this share of VDD of its rail. A window too
    # short for that is doubled, up to maxStretch times its first length.
    variable settled    0.02
    variable maxStretch 8

    # Side states whose middle-point delays lie within this many ns of the
    # slowest count as tied, and the first of them in state order is taken, so
    # a parasitic-level difference cannot flip the choice between builds.
    variable tie 1e-4

    # pin capacitance conditions
    variable pinSlew 0.3294
    variable pinLoad 0.0648

    variable store {}
}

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
    if {![file readable $path]} {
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
        set tree [::ogsp::liberty::parse [dict get $info function $output]]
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
    set result [dict create default [lindex $candidates [slowest $delays]]]
    if {[dict get $arc sense] eq "non_unate"} {
        foreach sense {positive_unate negative_unate} {
            set subset {}
            set subsetDelays {}
            foreach candidate $candidates delay $delays {
                if {[dict get $candidate sense] eq $sense} {
                    lappend subset $candidate
                    lappend subsetDelays $delay
                }
            }
            dict set result $sense [lindex $subset [slowest $subsetDelays]]
        }
    }
    return $result
}

# Candidates of one output edge with the roles each serves, so that a state
# picked for two roles runs once
proc ::ogsp::char::runs_by_candidate {picks} {
    set result {}
    dict for {role candidate} $picks {
        set index [lsearch -exact [lmap item $result {lindex $item 0}] $candidate]
        if {$index < 0} {
            lappend result [list $candidate [list $role]]
        } else {
            lset result $index 1 [concat [lindex $result $index 1] [list $role]]
        }
    }
    return $result
}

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

# ---- transient set-up --------------------------------------------------------

# Stop time and largest step in ns for one grid point. The step follows a
# rough estimate of the output edge, because a fixed coarse step moves delays
# well past the tolerance. The input ramp needs no fine step, since its corners
# are breakpoints and it is straight in between.
proc ::ogsp::char::window {slew load {stretch 1}} {
    variable start
    variable settleBase
    variable settlePerPf
    variable outputBase
    variable outputPerPf
    variable outputRamp
    variable stepParts
    variable stepMin
    variable stepMax
    set ramp [expr {$slew / 0.6}]
    set stop [expr {$start + $ramp + $stretch * ($settleBase + $settlePerPf * $load)}]
    set edge [expr {$outputBase + $outputPerPf * $load + $outputRamp * $ramp}]
    set step [expr {min($stepMax, max($stepMin, $edge / $stepParts))}]
    return [list $stop $step]
}

# one grid point
proc ::ogsp::char::run {info slew loads levels {stretch 1}} {
    lassign [window $slew [tcl::mathfunc::max 0 {*}[dict values $loads]] $stretch] stop step
    set full {}
    foreach output [dict get $info outputs] {
        dict set full $output [expr {[dict exists $loads $output] ? [dict get $loads $output] : 0}]
    }
    return [dict create slew $slew stop $stop step $step loads $full levels $levels]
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

# deck of one job, a .control loop per group
proc ::ogsp::char::deck {info corner ports title groups} {
    variable start
    set vdd [dict get $corner vdd]
    set name [dict get $info name]
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    set s [list ::ogsp::spice::number]

    set lines [list "* $title" {*}[::ogsp::spice::corner_lines $corner] ".include cell.spice"]

    # parameters
    set parameters [list vdd=[{*}$s $vdd] t0=[{*}$s [expr {$start * 1e-9}]] slew=1e-10]
    foreach input $inputs {
        lappend parameters start_$input=0 end_$input=0
    }
    foreach output $outputs {
        lappend parameters load_$output=0
    }
    lappend lines ".param [join $parameters { }]"

    # testbench
    lappend lines "Vsupply vdd 0 {vdd}"
    foreach input $inputs {
        lappend lines "Vin_$input $input 0 pwl(0 {start_$input} {t0} {start_$input} {t0+slew/0.6} {end_$input})"
    }
    lappend lines "Xcell [join [lmap port $ports {net $info $port}] { }] $name"
    foreach output $outputs {
        lappend lines "Cload_$output $output 0 {load_$output}"
    }

    # control
    lappend lines ".control" "set num_threads=1" \
        "let half = [{*}$s [expr {0.5 * $vdd}]]" \
        "let low = [{*}$s [expr {0.2 * $vdd}]]" \
        "let high = [{*}$s [expr {0.8 * $vdd}]]" \
        "let t_start = [{*}$s [expr {$start * 1e-9}]]" \
        "let run = 0"
    set number 0
    foreach group $groups {
        incr number
        lappend lines {*}[group_lines $info $vdd g$number $group]
    }
    lappend lines "echo $::ogsp::spice::endMark" ".endc" ".end" ""
    return [join $lines \n]
}

proc ::ogsp::char::group_lines {info vdd prefix group} {
    set s [list ::ogsp::spice::number]
    set kind [dict get $group kind]
    set runs [dict get $group runs]

    # parameter vectors
    set vectors [dict create slew {} stop {} step {}]
    foreach input [dict get $info inputs] {
        dict set vectors start_$input {}
        dict set vectors end_$input {}
    }
    foreach output [dict get $info outputs] {
        dict set vectors load_$output {}
    }
    foreach run $runs {
        dict lappend vectors slew [{*}$s [expr {[dict get $run slew] * 1e-9}]]
        dict lappend vectors stop [{*}$s [expr {[dict get $run stop] * 1e-9}]]
        dict lappend vectors step [{*}$s [expr {[dict get $run step] * 1e-9}]]
        foreach input [dict get $info inputs] {
            lassign [dict get $run levels $input] first last
            dict lappend vectors start_$input [{*}$s [expr {$first * $vdd}]]
            dict lappend vectors end_$input [{*}$s [expr {$last * $vdd}]]
        }
        foreach output [dict get $info outputs] {
            dict lappend vectors load_$output [{*}$s [expr {[dict get $run loads $output] * 1e-12}]]
        }
    }

    # ngspice makes a one-value compose a scalar, which cannot be indexed, so
    # a single run is given twice and still looped once.
    set lines {}
    dict for {key values} $vectors {
        if {[llength $values] == 1} {
            lappend values [lindex $values 0]
        }
        lappend lines "compose ${prefix}_$key values [join $values { }]"
    }

    # loop
    lappend lines "let ${prefix}_index = 0" "while ${prefix}_index < [llength $runs]"
    dict for {key values} $vectors {
        lappend lines "  let now_$key = ${prefix}_$key\[${prefix}_index\]"
    }
    foreach key [dict keys $vectors] {
        if {$key ni {stop step}} {
            lappend lines "  alterparam $key = \$&now_$key"
        }
    }
    lappend lines "  reset"
    if {$kind eq "state"} {
        lappend lines "  op" "  echo $::ogsp::spice::runMark \$&run" \
            "  let supply = -i(vsupply)" "  print supply"
        foreach output [dict get $info outputs] {
            lappend lines "  let level_$output = v($output)" "  print level_$output"
        }
        foreach node [nodes $info] {
            lappend lines "  let node_$node = v(xcell.$node)" "  print node_$node"
        }
    } else {
        lappend lines "  tran \$&now_step \$&now_stop 0 \$&now_step" \
            "  let now_end = now_stop - now_step" \
            "  echo $::ogsp::spice::runMark \$&run"
        lappend lines {*}[measure_lines $kind $group $vdd [nodes $info]]
    }
    lappend lines "  destroy all" "  let ${prefix}_index = ${prefix}_index + 1" \
        "  let run = run + 1" "end"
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

# ---- jobs --------------------------------------------------------------------

proc ::ogsp::char::job {info corner workdir job title groups done} {
    set cell [dict get $info name]
    set kind [dict get [lindex $groups 0] kind]
    set runs 0
    foreach group $groups {
        incr runs [llength [dict get $group runs]]
    }
    set netlist [dict get $info prepared]
    return [dict create \
        folder [file join $workdir $cell $job] \
        deck [deck $info $corner [dict get $info netlistPorts] "$cell $title, [dict get $corner name]" $groups] \
        files [list cell.spice $netlist] \
        runs $runs \
        names [measures $kind $info] \
        groups $groups \
        done $done]
}

# input levels of one candidate
proc ::ogsp::char::levels {info input edge side} {
    set levels {}
    foreach name [dict get $info inputs] {
        if {$name eq $input} {
            dict set levels $name [expr {$edge eq "rise" ? {0 1} : {1 0}}]
        } else {
            set value [dict get $side $name]
            dict set levels $name [list $value $value]
        }
    }
    return $levels
}

proc ::ogsp::char::arc_name {arc} {
    return [dict get $arc related_pin]_to_[dict get $arc pin]
}

# side-state selection at the middle point
proc ::ogsp::char::select_job {info corner workdir arc {stretch 1}} {
    lassign [select_point $info] slew load
    set input [dict get $arc related_pin]
    set output [dict get $arc pin]
    set groups {}
    foreach outEdge {rise fall} {
        set candidates [dict get $arc candidates $outEdge]
        if {[llength $candidates] < 2} {
            continue
        }
        foreach candidate $candidates {
            set edge [dict get $candidate edge]
            set run [run $info $slew [list $output $load] \
                [levels $info $input $edge [dict get $candidate side]] $stretch]
            lappend groups [dict create kind arc input $input output $output edge $edge \
                outEdge $outEdge runs [list $run]]
        }
    }
    return [job $info $corner $workdir select_[arc_name $arc] "side states of [arc_name $arc]" \
        $groups [list ::ogsp::char::select_done $info $corner $workdir $arc $stretch]]
}

proc ::ogsp::char::select_done {info corner workdir arc stretch job measures} {
    if {[unsettled $info $corner $arc $measures [dict get $job groups]]} {
        return [list [select_job $info $corner $workdir $arc [longer $info $stretch]]]
    }
    set runs [concat {*}[lmap group [dict get $job groups] {dict get $group runs}]]
    set index 0
    foreach outEdge {rise fall} {
        set candidates [dict get $arc candidates $outEdge]
        if {[llength $candidates] < 2} {
            continue
        }
        set delays {}
        foreach candidate $candidates {
            set values [lindex $measures $index]
            check_arc_run $info $corner $arc $outEdge $values
            check_arc_nodes $info $corner $arc [lindex $runs $index] $values
            lappend delays [expr {[dict get $values delay] * 1e9}]
            incr index
        }
        dict set arc picks $outEdge [picks $arc $outEdge $delays]
        dict set arc delays $outEdge $delays
    }
    return [list [arc_job $info $corner $workdir $arc]]
}

proc ::ogsp::char::arc_picks {arc outEdge} {
    if {[dict exists $arc picks $outEdge]} {
        return [dict get $arc picks $outEdge]
    }
    return [picks $arc $outEdge {}]
}

# full grid of one arc
proc ::ogsp::char::arc_job {info corner workdir arc {stretch 1}} {
    lassign [grid $info] slews loads
    set input [dict get $arc related_pin]
    set output [dict get $arc pin]
    set groups {}
    foreach outEdge {rise fall} {
        foreach item [runs_by_candidate [arc_picks $arc $outEdge]] {
            lassign $item candidate roles
            set edge [dict get $candidate edge]
            set levels [levels $info $input $edge [dict get $candidate side]]
            set runs {}
            foreach slew $slews {
                foreach load $loads {
                    lappend runs [run $info $slew [list $output $load] $levels $stretch]
                }
            }
            lappend groups [dict create kind arc input $input output $output edge $edge \
                outEdge $outEdge roles $roles candidate $candidate runs $runs]
        }
    }
    return [job $info $corner $workdir arc_[arc_name $arc] "arc [arc_name $arc]" $groups \
        [list ::ogsp::char::arc_done $info $corner $workdir $arc $stretch]]
}

# window length check, on the output and on the internal nodes
proc ::ogsp::char::unsettled {info corner arc measures groups} {
    variable settled
    set vdd [dict get $corner vdd]
    set index 0
    foreach group $groups {
        set rail [expr {[dict get $group outEdge] eq "rise" ? $vdd : 0.0}]
        foreach run [dict get $group runs] {
            set values [lindex $measures $index]
            incr index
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
        }
    }
    return 0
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

# Tables of one group's runs
proc ::ogsp::char::group_tables {info corner arc group measures indexName} {
    upvar 1 $indexName index
    variable start
    set vdd [dict get $corner vdd]
    set outEdge [dict get $group outEdge]
    set size [llength [lindex [grid $info] 1]]
    set delay {}
    set transition {}
    set energy {}
    foreach run [dict get $group runs] {
        set values [lindex $measures $index]
        incr index
        check_arc_run $info $corner $arc $outEdge $values
        check_arc_nodes $info $corner $arc $run $values
        set window [expr {([dict get $run stop] - [dict get $run step] - $start) * 1e-9}]
        set supply [expr {-[dict get $values charge] * $vdd}]
        set leakage [expr {-[dict get $values current_start] * $vdd * $window}]
        set load 0.0
        if {$outEdge eq "rise"} {
            set load [expr {[dict get $run loads [dict get $arc pin]] * 1e-12 * $vdd * $vdd}]
        }
        lappend delay [expr {[dict get $values delay] * 1e9}]
        lappend transition [expr {[dict get $values transition] * 1e9}]
        lappend energy [expr {($supply - $leakage - $load) * 1e12}]
    }
    set candidate [dict get $group candidate]
    return [dict create \
        side_$outEdge [dict get $candidate side] \
        input_$outEdge [dict get $candidate edge] \
        cell_$outEdge [rows $delay $size] \
        ${outEdge}_transition [rows $transition $size] \
        ${outEdge}_power [rows $energy $size]]
}

proc ::ogsp::char::arc_done {info corner workdir arc stretch job measures} {
    variable store
    set groups [dict get $job groups]
    if {[unsettled $info $corner $arc $measures $groups]} {
        return [list [arc_job $info $corner $workdir $arc [longer $info $stretch]]]
    }
    set cell [dict get $info name]
    set index 0
    set entry [dict create related_pin [dict get $arc related_pin] pin [dict get $arc pin] \
        sense [dict get $arc sense]]
    set bySense {}
    foreach group $groups {
        set outEdge [dict get $group outEdge]
        set tables [group_tables $info $corner $arc $group $measures index]
        foreach role [dict get $group roles] {
            if {$role eq "default"} {
                set entry [dict merge $entry $tables]
                if {[dict exists $arc delays $outEdge]} {
                    dict set entry select_$outEdge [dict get $arc delays $outEdge]
                }
            } else {
                dict set bySense $role [dict merge \
                    [expr {[dict exists $bySense $role] ? [dict get $bySense $role] : {}}] $tables]
            }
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

proc ::ogsp::char::rows {values size} {
    set rows {}
    for {set first 0} {$first < [llength $values]} {incr first $size} {
        lappend rows [lrange $values $first [expr {$first + $size - 1}]]
    }
    return $rows
}

# pin capacitance over every side state
proc ::ogsp::char::pin_job {info corner workdir input {stretch 1}} {
    variable pinSlew
    variable pinLoad
    set others [lsearch -all -inline -exact -not [dict get $info inputs] $input]
    set loads {}
    foreach output [dict get $info outputs] {
        dict set loads $output $pinLoad
    }
    set groups {}
    foreach edge {rise fall} {
        set runs {}
        foreach side [states $others] {
            lappend runs [run $info $pinSlew $loads [levels $info $input $edge $side] $stretch]
        }
        lappend groups [dict create kind pin input $input outputs [dict get $info outputs] \
            edge $edge runs $runs]
    }
    return [job $info $corner $workdir pin_$input "pin $input" $groups \
        [list ::ogsp::char::pin_done $info $corner $workdir $input $stretch]]
}

proc ::ogsp::char::pin_done {info corner workdir input stretch job measures} {
    variable store
    variable settled
    set vdd [dict get $corner vdd]
    set groups [dict get $job groups]

    # every output on the rail its function gives
    set index 0
    foreach group $groups {
        foreach run [dict get $group runs] {
            set final {}
            dict for {name levels} [dict get $run levels] {
                dict set final $name [lindex $levels 1]
            }
            foreach output [dict get $info outputs] {
                set expected [::ogsp::liberty::evaluate \
                    [::ogsp::liberty::parse [dict get $info function $output]] $final]
                set level [dict get [lindex $measures $index] [string tolower final_$output]]
                if {abs($level - $expected * $vdd) > $settled * $vdd} {
                    return [list [pin_job $info $corner $workdir $input [longer $info $stretch]]]
                }
            }
            incr index
        }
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

# leakage of every input state
proc ::ogsp::char::leakage_job {info corner workdir} {
    set runs {}
    foreach state [states [dict get $info inputs]] {
        set levels {}
        dict for {name value} $state {
            dict set levels $name [list $value $value]
        }
        lappend runs [run $info [lindex [grid $info] 0 0] {} $levels]
    }
    set groups [list [dict create kind state runs $runs]]
    return [job $info $corner $workdir leakage "leakage" $groups \
        [list ::ogsp::char::leakage_done $info $corner]]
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

# ---- library -----------------------------------------------------------------

# One corner, as the tests and single-corner runs use it
proc ::ogsp::char::library {cells corner workdir workers} {
    set results [libraries $cells [list $corner] $workdir $workers]
    return [dict get $results [dict get $corner name]]
}

# Every cell at every corner in one pool of workers, so that no core waits for
# the last arc of one corner while the next corner could run
proc ::ogsp::char::libraries {cells corners workdir workers} {
    variable store
    set store {}
    foreach corner $corners {
        foreach key {name section vdd temp} {
            if {![dict exists $corner $key]} {
                ::ogsp::spice::fail "corner lacks $key: $corner"
            }
        }
    }
    file mkdir $workdir
    ::ogsp::spice::preflight $workdir

    # plan
    set prepared {}
    set first {}
    set later {}
    set order {}
    foreach info $cells {
        set cell [dict get $info name]
        lappend order $cell
        lassign [read_netlist [dict get $info netlist] $cell] text ports
        if {![dict exists $info ports]} {
            dict set info ports $ports
        }
        if {[lsort [lmap port $ports {string toupper $port}]] ne \
                [lsort [lmap port [dict get $info ports] {string toupper $port}]]} {
            ::ogsp::spice::fail "$cell: netlist ports $ports differ from cell ports [dict get $info ports]"
        }
        dict set info netlistPorts [lmap port $ports {
            lindex [dict get $info ports] [lsearch -exact -nocase [dict get $info ports] $port]
        }]
        dict set info prepared $text
        rails $info
        check_nodes $info
        set arcs [arcs $info]
        dict set prepared $cell [dict create info $info arcs $arcs]

        foreach corner $corners {
            set folder [file join $workdir [dict get $corner name]]
            foreach arc $arcs {
                if {[llength [dict get $arc candidates rise]] > 1 \
                        || [llength [dict get $arc candidates fall]] > 1} {
                    lappend first [select_job $info $corner $folder $arc]
                } else {
                    lappend first [arc_job $info $corner $folder $arc]
                }
            }
            lappend later [leakage_job $info $corner $folder]
            foreach input [dict get $info inputs] {
                lappend later [pin_job $info $corner $folder $input]
            }
        }
    }

    # run
    set started [clock milliseconds]
    set timing [::ogsp::spice::batch [concat $first $later] $workers]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # results
    set all {}
    foreach corner $corners {
        set name [dict get $corner name]
        set results [dict create corner $corner order $order cells {} seconds $seconds workers $workers \
            jobs [lmap job $timing {
                if {![string match [file join $workdir $name]/* [lindex $job 3]]} continue
                set job
            }]]
        foreach cell $order {
            set info [dict get $prepared $cell info]
            set entry {}
            foreach key {name footprint area inputs outputs function ports} {
                dict set entry $key [dict get $info $key]
            }
            lassign [grid $info] cellSlews cellLoads
            dict set entry slews $cellSlews
            dict set entry loads $cellLoads
            foreach key {leakage cell_leakage pins} {
                dict set entry $key [dict get $store $name $cell $key]
            }
            set arcs {}
            foreach arc [dict get $prepared $cell arcs] {
                lappend arcs [dict get $store $name $cell arcs [arc_name $arc]]
            }
            dict set entry arcs $arcs
            dict set results cells $cell $entry
        }
        dict set all $name $results
    }
    return $all
}
