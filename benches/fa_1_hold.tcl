#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# fa_1_hold.tcl : CO_N of ogsp_fa_1 through held-majority input edges
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ogsparse.tcl]

namespace eval ::ogsp::hold {
    # 20 to 80% time of the ramp on each driving latch's D, ns
    variable ramp 0.05

    # time from one input edge to the next, ns
    variable step 3.0

    # settling time before the first edge, ns
    variable start 1.0

    variable inputs {A B CI}
}

# ---- sequence ------------------------------------------------------------------

# Every single-input edge that keeps the majority: each input rises and
# falls from low while the other two sit both low, then both high. Returns the
# input events as {time pin level} and the measured windows as dicts of
# pin, others (the level of the other two), edge, from and to.
proc ::ogsp::hold::sequence {} {
    variable step
    variable start
    variable inputs
    set levels [dict create A 0 B 0 CI 0]
    set events {}
    set windows {}
    set time $start
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        foreach held {0 1} {
            foreach name [concat $others [list $pin]] level [list $held $held 0] {
                if {[dict get $levels $name] != $level} {
                    lappend events [list $time $name $level]
                    dict set levels $name $level
                }
            }
            set time [expr {$time + $step}]
            foreach level {1 0} edge {rise fall} {
                lappend events [list $time $pin $level]
                dict set levels $pin $level
                lappend windows [dict create pin $pin others $held edge $edge \
                    from $time to [expr {$time + $step}]]
                set time [expr {$time + $step}]
            }
        }
    }
    return [list $events $windows $time]
}

# ---- deck ----------------------------------------------------------------------

proc ::ogsp::hold::number {value} {
    return [format %.6gn $value]
}

# Piecewise-linear D waveform of one driving latch
proc ::ogsp::hold::waveform {events pin vdd} {
    variable ramp
    set rise [expr {$ramp / 0.6}]
    set points [list 0 0]
    set level 0
    foreach event $events {
        lassign $event time name value
        if {$name ne $pin} {
            continue
        }
        lappend points [number $time] [expr {$level * $vdd}] \
            [number [expr {$time + $rise}]] [expr {$value * $vdd}]
        set level $value
    }
    return "pwl([join $points { }])"
}

# CO_N sits high while the other two inputs are low and low while they are
# high, so a window measures CO_N's lowest point in the first case and its
# highest in the second.
proc ::ogsp::hold::deck {header netlist kit vdd wire} {
    variable inputs
    lassign [sequence] events windows end
    set lines [list \
        "* ogsp_fa_1 CO_N through held-majority input edges" \
        ".include $header" \
        ".include $netlist" \
        ".include $kit" \
        "" \
        "Vdd vdd 0 $vdd"]

    # Drivers and loads as in adder16: transparent input latches, closed core latches
    foreach pin $inputs {
        set net [string tolower $pin]
        lappend lines "V$net d_$net 0 [waveform $events $pin $vdd]"
        lappend lines "Xdrive_$net $net d_$net 0 vdd vdd 0 sg13g2_dllrq_1"
    }
    lappend lines \
        "Xdut co_n s_n a b ci vdd 0 ogsp_fa_1" \
        "Xload_co q_co co_n 0 vdd 0 sg13g2_dlhq_1" \
        "Xload_s q_s s_n 0 vdd 0 sg13g2_dlhq_1" \
        "Cwire_co co_n 0 $wire" \
        "Cwire_s s_n 0 $wire" \
        "" \
        ".control" \
        "set num_threads=1" \
        "tran 5p [number $end]" \
        "echo $::ogsp::spice::runMark 0"
    set half [expr {$vdd / 2.0}]
    set index 0
    foreach window $windows {
        dict with window {}
        set from [number $from]
        set to [number $to]
        set pick [expr {$others ? "max" : "min"}]
        set net [string tolower $pin]
        lappend lines \
            "meas tran co_$index $pick v(co_n) from=$from to=$to" \
            "meas tran input_$index when v($net)=$half cross=1 from=$from to=$to" \
            "meas tran sum_$index when v(s_n)=$half cross=last from=$from to=$to"
        incr index
    }
    lappend lines "echo $::ogsp::spice::endMark" ".endc" ".end" ""
    return [list [join $lines \n] $windows]
}

# ---- figures -------------------------------------------------------------------

# Departure of CO_N from its rail, as a percentage of VDD, for the level of
# the other two inputs and CO_N's extreme in the window
proc ::ogsp::hold::excursion {others extreme vdd} {
    if {$others} {
        return [expr {100.0 * $extreme / $vdd}]
    }
    return [expr {100.0 * ($vdd - $extreme) / $vdd}]
}

# Every input must switch inside its window and S_N with it, or the run
# measured a stimulus that never arrived.
proc ::ogsp::hold::figures {windows run vdd} {
    set figures {}
    set index 0
    foreach window $windows {
        dict with window {}
        foreach name [list input_$index sum_$index] {
            set time [dict get $run $name]
            if {$time < $from * 1e-9 || $time > $to * 1e-9} {
                error "$name at [format %.4g $time] s lies outside its window"
            }
        }
        lappend figures [excursion $others [dict get $run co_$index] $vdd]
        incr index
    }
    return $figures
}

proc ::ogsp::hold::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc ::ogsp::hold::main {} {
    set folder [file join [environment SIGNOFF_DIR] fa_1_hold]
    set vdd [environment SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD '$vdd' is not a supply voltage"
    }
    set wire [environment SIGNOFF_WIRE]
    if {![regexp {^[0-9]+(\.[0-9]+)?f$} $wire]} {
        error "SIGNOFF_WIRE '$wire' is not a capacitance in fF, such as 2f"
    }
    set kit [file join [::ogsp::kit_root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    foreach path [list [environment SIGNOFF_HEADER] [environment SIGNOFF_NETLIST] $kit] {
        if {![file isfile $path] || ![file readable $path]} {
            error "cannot read $path"
        }
    }

    lassign [deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $kit $vdd $wire] text windows
    ::ogsp::spice::prepare $folder $text {}
    set names {}
    foreach prefix {co input sum} {
        for {set index 0} {$index < [llength $windows]} {incr index} {
            lappend names ${prefix}_$index
        }
    }
    set run [lindex [::ogsp::spice::run $folder 1 $names] 0]
    set figures [figures $windows $run $vdd]

    foreach window $windows figure $figures {
        dict with window {}
        set level [expr {$others ? "high" : "low"}]
        puts [format "# %-2s %-4s with the other inputs %-4s  CO_N departs %6.2f%% of VDD" \
            $pin $edge $level $figure]
    }
    foreach figure $figures {
        puts [format "co_n_excursion = %.4f" $figure]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ogsp::hold::main} message]} {
        puts stderr "fa_1_hold: [regsub -all {\s+} [string trim $message] { }]"
        exit 1
    }
}
