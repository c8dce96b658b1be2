# ------------------------------------------------------------------------------
# driver.tcl : input edges taken from the kit's sg13g2_buf_1
# ------------------------------------------------------------------------------

namespace eval ::ogsp::driver {
    variable cell sg13g2_buf_1

    # shares of the swing at which each edge is written
    variable shares {0 0.01 0.03 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.995 1}

    # The buffer's output only creeps up to its rail, so the edge is taken
    # to end where it comes within this share of the rail.
    variable close 1e-4

    # bench in ns and pF
    variable load   0.03
    variable ramp   0.05
    variable rise   0.1
    variable fall   1.5
    variable stop   3.0
    variable step   0.00025
}

# ---- recording ---------------------------------------------------------------

# Two buffers in a chain, so the buffer whose edge is taken is itself driven
# by a buffer's edge, as the pin under test is.
proc ::ogsp::driver::deck {corner ports} {
    variable cell
    variable load
    variable ramp
    variable rise
    variable fall
    variable stop
    variable step
    set s [list ::ogsp::spice::number]
    set vdd [dict get $corner vdd]
    set nets [dict create A in X mid VDD vdd VSS 0]
    set first [lmap port $ports {dict get $nets [string toupper $port]}]
    dict set nets A mid
    dict set nets X out
    set second [lmap port $ports {dict get $nets [string toupper $port]}]
    set times [lmap time [list $rise [expr {$rise + $ramp}] $fall [expr {$fall + $ramp}]] {
        {*}$s [expr {$time * 1e-9}]
    }]
    return [join [list \
        "* $cell edges, [dict get $corner name]" \
        {*}[::ogsp::spice::corner_lines $corner] \
        ".include buffer.spice" \
        "Vsupply vdd 0 [{*}$s $vdd]" \
        "Vin in 0 pwl(0 0 [lindex $times 0] 0 [lindex $times 1] [{*}$s $vdd] [lindex $times 2] [{*}$s $vdd] [lindex $times 3] 0)" \
        "Xfirst [join $first { }] $cell" \
        "Xsecond [join $second { }] $cell" \
        "Cload out 0 [{*}$s [expr {$load * 1e-12}]]" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "tran [{*}$s [expr {$step * 1e-9}]] [{*}$s [expr {$stop * 1e-9}]] 0 [{*}$s [expr {$step * 1e-9}]]" \
        "wrdata edge.txt v(out)" \
        "echo $::ogsp::spice::runMark 0" \
        "echo $::ogsp::spice::endMark" \
        ".endc" \
        ".end" \
        ""] \n]
}

# Records the buffer's rising and falling output edges at one corner
proc ::ogsp::driver::record {netlist corner folder} {
    variable cell
    variable fall
    variable shares
    lassign [::ogsp::char::read_netlist $netlist $cell] text ports
    if {[lsort [lmap port $ports {string toupper $port}]] ne {A VDD VSS X}} {
        ::ogsp::spice::fail "$netlist: $cell has ports $ports, not A, X, VDD and VSS"
    }
    ::ogsp::spice::prepare $folder [deck $corner $ports] [list buffer.spice $text]
    ::ogsp::spice::run $folder 1 {}
    lassign [samples [file join $folder edge.txt]] times volts

    set vdd [dict get $corner vdd]
    set rising {}
    set falling {}
    foreach time $times volt $volts {
        if {$time < $fall * 1e-9} {
            lappend rising $time [expr {$volt / $vdd}]
        } else {
            lappend falling $time [expr {1.0 - $volt / $vdd}]
        }
    }
    return [dict create cell $cell corner [dict get $corner name] netlist $netlist shares $shares \
        rise [normalise $rising "rising edge of $netlist"] \
        fall [normalise $falling "falling edge of $netlist"] \
        slews [list [expr {[transition $rising] * 1e9}] [expr {[transition $falling] * 1e9}]]]
}

# time and volts columns of an ngspice wrdata file
proc ::ogsp::driver::samples {path} {
    if {![file isfile $path]} {
        ::ogsp::spice::fail "ngspice wrote no $path"
    }
    set times {}
    set volts {}
    set number 0
    foreach line [split [::ogsp::spice::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]} {
            ::ogsp::spice::fail "$path line $number is not a time and a voltage: '[string trim $line]'"
        }
        lappend times [lindex $words 0]
        lappend volts [lindex $words 1]
    }
    if {[llength $times] < 100} {
        ::ogsp::spice::fail "$path holds [llength $times] samples, too few for an edge"
    }
    return [list $times $volts]
}

# Times at each written share, in units of the 20 to 80% time and counted from
# share 0. The edge starts where the output last leaves its first rail, after
# the dip that the buffer's own input couples onto it, and ends where it
# comes within close of the other rail.
proc ::ogsp::driver::normalise {points what} {
    variable shares
    variable close
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times $time
        lappend values $value
    }
    set count [llength $times]

    set middle -1
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $values $index] >= 0.5 && [lindex $values $index-1] < 0.5} {
            set middle $index
            break
        }
    }
    if {$middle < 0} {
        ::ogsp::spice::fail "$what never crosses half the swing"
    }
    set first -1
    for {set index $middle} {$index > 0} {incr index -1} {
        if {[lindex $values $index-1] <= 0.0} {
            set first [expr {$index - 1}]
            break
        }
    }
    if {$first < 0} {
        ::ogsp::spice::fail "$what does not start on its rail"
    }
    set last -1
    for {set index $middle} {$index < $count} {incr index} {
        if {[lindex $values $index] >= 1.0 - $close} {
            set last $index
            break
        }
    }
    if {$last < 0} {
        ::ogsp::spice::fail "$what never comes within $close of its rail"
    }
    for {set index $first} {$index < $last} {incr index} {
        if {[lindex $values $index+1] < [lindex $values $index] - 1e-6} {
            ::ogsp::spice::fail "$what falls back at [lindex $times $index+1] s"
        }
    }

    # crossing time of each share, the last one clipped to 1
    set crossings {}
    foreach share $shares {
        set level [expr {$share >= 1.0 ? 1.0 - $close : $share}]
        set index $first
        while {[lindex $values $index+1] < $level} {
            incr index
        }
        set low [lindex $values $index]
        set high [lindex $values $index+1]
        set part [expr {$high > $low ? ($level - $low) / ($high - $low) : 0.0}]
        set part [expr {min(1.0, max(0.0, $part))}]
        set t0 [lindex $times $index]
        lappend crossings [expr {$t0 + $part * ([lindex $times $index+1] - $t0)}]
    }
    set lower [lindex $crossings [lsearch -real $shares 0.2]]
    set upper [lindex $crossings [lsearch -real $shares 0.8]]
    set start [lindex $crossings 0]
    set result [lmap crossing $crossings {expr {($crossing - $start) / ($upper - $lower)}}]
    check_edge $shares $result $what
    return $result
}

# ---- edge checks -------------------------------------------------------------

proc ::ogsp::driver::check_edge {shares times what} {
    if {[llength $shares] != [llength $times] || [llength $shares] < 3} {
        ::ogsp::spice::fail "$what has [llength $times] times for [llength $shares] shares"
    }
    if {[lindex $shares 0] != 0 || [lindex $shares end] != 1 || [lindex $times 0] != 0} {
        ::ogsp::spice::fail "$what does not run from share 0 at time 0 to share 1"
    }
    foreach list [list $shares $times] {
        for {set index 1} {$index < [llength $list]} {incr index} {
            if {[lindex $list $index] <= [lindex $list $index-1]} {
                ::ogsp::spice::fail "$what does not rise strictly"
            }
        }
    }
}

# An edge's points in ns for one 20 to 80% time, as time and share pairs
proc ::ogsp::driver::scaled {edges which slew} {
    variable shares
    set points {}
    foreach share $shares time [dict get $edges $which] {
        lappend points [expr {$time * $slew}] $share
    }
    return $points
}

# 20 to 80% time of a list of time and share pairs
proc ::ogsp::driver::transition {points} {
    set marks {}
    foreach level {0.2 0.8} {
        set previous {}
        foreach {time share} $points {
            if {$previous ne "" && $share >= $level} {
                lassign $previous lastTime lastShare
                lappend marks [expr {$lastTime + ($level - $lastShare) / ($share - $lastShare) * ($time - $lastTime)}]
                break
            }
            set previous [list $time $share]
        }
    }
    if {[llength $marks] != 2} {
        error "the points do not pass 20 and 80% of the swing"
    }
    return [expr {[lindex $marks 1] - [lindex $marks 0]}]
}

# The straight ramp of the kit's thresholds, for tests and studies
proc ::ogsp::driver::ramp {} {
    variable shares
    set times [lmap share $shares {expr {$share / 0.6}}]
    return [dict create cell ramp corner any netlist none shares $shares rise $times fall $times]
}
