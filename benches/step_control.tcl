#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# step_control.tcl : characteriser time step against a fine fixed step
# ------------------------------------------------------------------------------
#
# usage: tclsh benches/step_control.tcl [-workers N] [-stepping SETTING]
# Reads the netlists that 'views all' extracted under build/extracted.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ogsparse.tcl]

namespace eval ::step {
    # share and absolute limit of each figure, in ns and pJ
    variable limits {
        delay      {0.005 0.0005}
        transition {0.01  0.001}
        energy     {0.02  0.0002}
    }
    variable figures {delay transition energy}
    variable results {}
}

# ---- limits ------------------------------------------------------------------

# Error of one figure as a share of what its limit allows: within the limit
# when either the relative or the absolute error is, so at most 1 passes
proc ::step::score {figure reference value} {
    variable limits
    if {![dict exists $limits $figure]} {
        error "no limit for figure '$figure'"
    }
    foreach number [list $reference $value] {
        if {![string is double -strict $number] || [regexp -nocase {nan|inf} $number]} {
            error "$figure: '$number' is not a number"
        }
    }
    lassign [dict get $limits $figure] share absolute
    set difference [expr {abs($value - $reference)}]
    set relative [expr {$reference != 0 ? $difference / abs($reference) / $share : Inf}]
    return [expr {min($relative, $difference / $absolute)}]
}

# Worst point of each figure over rows of point, figure, reference and value.
# The result holds, by figure, the worst score, its point, reference and value.
proc ::step::worst {rows} {
    variable figures
    set worst {}
    foreach row $rows {
        lassign $row point figure reference value
        set score [score $figure $reference $value]
        if {![dict exists $worst $figure] || $score > [dict get $worst $figure score]} {
            dict set worst $figure [dict create score $score point $point reference $reference value $value]
        }
    }
    foreach figure $figures {
        if {![dict exists $worst $figure]} {
            error "no $figure compared"
        }
    }
    return $worst
}

# ---- sample ------------------------------------------------------------------

# The middle point and the four corner points of a cell's first arc, with
# the first side state of each output edge
proc ::step::sample_task {info corner workdir} {
    set arc [lindex [::ogsp::char::arcs $info] 0]
    set points [list [::ogsp::char::select_point $info] {*}[::ogsp::char::corner_points $info]]
    set length [::ogsp::char::edge_length $corner]
    set stepping [::ogsp::char::stepping $corner]
    set input [dict get $arc related_pin]
    set output [dict get $arc pin]
    set groups {}
    foreach outEdge {rise fall} {
        set candidate [lindex [dict get $arc candidates $outEdge] 0]
        set edge [dict get $candidate edge]
        set levels [::ogsp::char::levels $info $input $edge [dict get $candidate side]]
        set runs [lmap point $points {
            lassign $point slew load
            ::ogsp::char::run $info $slew [list $output $load] $levels 1 $length $stepping
        }]
        lappend groups [dict create kind arc input $input output $output edge $edge \
            outEdge $outEdge runs $runs]
    }
    return [::ogsp::char::job $info $corner $workdir sample "sample [::ogsp::char::arc_name $arc]" \
        $groups [list ::step::sample_done $info $corner $arc]]
}

proc ::step::sample_done {info corner arc task measures} {
    variable results
    set index 0
    set rows {}
    foreach group [dict get $task groups] {
        set outEdge [dict get $group outEdge]
        set point 0
        foreach run [dict get $group runs] {
            set values [lindex $measures $index]
            incr index
            if {[dict exists $values short]} {
                error "[dict get $info name]: the window closed before the output settled"
            }
            lassign [::ogsp::char::run_figures $info $corner $arc $outEdge $run $values] delay transition energy
            lappend rows [list $outEdge $point] [dict create delay $delay transition $transition energy $energy \
                slew [dict get $run slew] load [dict get $run loads [dict get $arc pin]]]
            incr point
        }
    }
    dict set results [dict get $corner name] [dict get $info name] $rows
    return {}
}

# Rows to judge, from the results of the reference and the chosen corners
proc ::step::rows {results corners} {
    variable figures
    set rows {}
    foreach {reference chosen} $corners {
        dict for {cell points} [dict get $results $reference] {
            if {![dict exists $results $chosen $cell]} {
                error "$cell has no result under the chosen step at $chosen"
            }
            set other [dict get $results $chosen $cell]
            foreach {key fine} $points {
                if {![dict exists $other $key]} {
                    error "$cell has no point $key under the chosen step at $chosen"
                }
                set mine [dict get $other $key]
                set point "$chosen $cell [lindex $key 0] slew [dict get $fine slew] load [dict get $fine load]"
                foreach figure $figures {
                    lappend rows [list $point $figure [dict get $fine $figure] [dict get $mine $figure]]
                }
            }
        }
    }
    return $rows
}

# ---- bench -------------------------------------------------------------------

proc ::step::main {argv} {
    variable results
    set options [::ogsp::parse_options $argv [dict create -workers [::ogsp::cores] \
        -stepping $::ogsp::char::stepping]]
    set workers [dict get $options -workers]
    set ::ogsp::char::stepping [dict get $options -stepping]
    set extracted [::ogsp::build_path extracted]

    # cells as views all builds them
    set cells {}
    foreach cell $::ogsp::library {
        set info [::ogsp::cell_info $cell]
        dict set info area 1.0
        dict set info netlist [file join $extracted $cell.spice]
        lassign [::ogsp::cell_grid $info] slews loads
        dict set info slews $slews
        dict set info loads $loads
        lappend cells $info
    }
    foreach info [::ogsp::kitref_infos [::ogsp::kitref_cells] [dict get $::ogsp::corners $::ogsp::typical]] {
        dict set info netlist [file join $extracted [dict get $info name].spice]
        lappend cells $info
    }

    # each corner twice, the reference beside the chosen setting
    set work [::ogsp::build_path step_control]
    file delete -force $work
    set corners {}
    set pairs {}
    dict for {name corner} $::ogsp::corners {
        dict set corner edges [::ogsp::driver::record [file join $extracted $::ogsp::driver::cell.spice] \
            $corner [file join $work driver $name]]
        set reference [dict replace $corner name $name.reference stepping $::ogsp::char::fixedStep]
        set chosen [dict replace $corner name $name.chosen stepping $::ogsp::char::stepping]
        lappend corners $reference $chosen
        lappend pairs $name.reference $name.chosen
    }

    set tasks {}
    foreach info $cells {
        set cell [dict get $info name]
        lassign [::ogsp::char::read_netlist [dict get $info netlist] $cell] text ports
        dict set info ports $ports
        dict set info netlistPorts $ports
        dict set info prepared $text
        foreach corner $corners {
            lappend tasks [sample_task $info $corner [file join $work [dict get $corner name]]]
        }
    }
    ::ogsp::spice::preflight $work
    set timing [::ogsp::char::pool $tasks $workers ::ogsp::say]

    # core time of each setting
    set seconds {reference 0.0 chosen 0.0}
    foreach job $timing {
        set setting [lindex [split [lindex $job 0 1] .] end]
        dict set seconds $setting [expr {[dict get $seconds $setting] + [lindex $job 1]}]
    }
    set worst [worst [rows $results $pairs]]

    puts "reference  [dict get $::ogsp::char::fixedStep]"
    puts "chosen     [dict get $::ogsp::char::stepping]"
    puts [format "core time  reference %.1f s, chosen %.1f s, ratio %.3f" [dict get $seconds reference] \
        [dict get $seconds chosen] [expr {[dict get $seconds chosen] / [dict get $seconds reference]}]]
    set pass 1
    dict for {figure found} $worst {
        lassign [dict get $::step::limits $figure] share absolute
        set error [expr {[dict get $found value] - [dict get $found reference]}]
        puts [format "%-10s worst %.3f of its limit (%+.3g%%, %+.3g %s) at %s" $figure [dict get $found score] \
            [expr {100.0 * $error / [dict get $found reference]}] $error \
            [expr {$figure eq "energy" ? "pJ" : "ns"}] [dict get $found point]]
        if {[dict get $found score] > 1} {
            set pass 0
        }
    }
    puts "step control: [expr {$pass ? "PASS" : "FAIL"}]"
    return [expr {$pass ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::step::main $argv} status options]} {
        if {[dict get $options -errorcode] eq "OGSP"} {
            puts stderr "step control: $status"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
    exit $status
}
