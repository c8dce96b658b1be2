# ------------------------------------------------------------------------------
# characterise.tcl : ngspice characterisation of the library cells
# ------------------------------------------------------------------------------

namespace eval ::ogsp::char {
    # grid in ns and pF
    variable slews  {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads  {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable middle 3

    # transient window in ns and ns/pF
    variable start       0.01
    variable settleBase  0.5
    variable settlePerPf 40.0
    variable outputBase  0.01
    variable outputPerPf 4.0
    variable outputRamp  0.03

    # Time step under ngspice's truncation control with a tightened trtol. The
    # largest step is a share of the window, capped in ns, because the internal
    # energy at heavy loads reads low past about 0.1 ns (benches/step_control.tcl).
    # The fixed form, a share of a rough output edge estimate, is that bench's
    # reference.
    variable stepping {mode truncation parts 100 max 0.06 options {trtol 0.1 chgtol 1e-16}}
    variable fixedStep {mode fixed parts 80 min 0.0001 max 0.0125}

    # transients in one ngspice session at most, one 7 x 7 grid sweep
    variable jobRuns 49

    # An output must end within this share of VDD of its rail. A window too
    # short for that is doubled, up to maxStretch times its first length.
    variable settled    0.02
    variable maxStretch 8

    # Side states whose middle-point delays lie within this many ns of the
    # slowest count as tied, and the first of them in state order is taken, so
    # a parasitic-level difference cannot flip the choice between builds.
    variable tie 1e-4

    # At a corner point another side state counts as greater than the pick
    # only past this share and this many ns, the step bench's own delay limit
    variable flipShare 0.005
    variable flipTime  0.0005

    # pin capacitance conditions
    variable pinSlew 0.3294
    variable pinLoad 0.0648

    variable store {}
}

# ---- library -----------------------------------------------------------------

# One corner, as the tests and single-corner runs use it
proc ::ogsp::char::library {cells corner workdir workers {progress {}}} {
    set results [libraries $cells [list $corner] $workdir $workers $progress]
    return [dict get $results [dict get $corner name]]
}

# Every cell at every corner in one pool of workers, so that no core waits for
# the last arc of one corner while the next corner could run
proc ::ogsp::char::libraries {cells corners workdir workers {progress {}}} {
    variable store
    set store {}
    foreach corner $corners {
        foreach key {name section vdd temp edges} {
            if {![dict exists $corner $key]} {
                ::ogsp::spice::fail "corner lacks $key: $corner"
            }
        }
        edges $corner
    }
    file mkdir $workdir
    ::ogsp::spice::preflight $workdir

    # plan
    set prepared {}
    set tasks {}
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
                    lappend tasks [select_job $info $corner $folder $arc]
                } else {
                    lappend tasks [arc_job $info $corner $folder $arc]
                }
            }
            lappend tasks [leakage_job $info $corner $folder]
            foreach input [dict get $info inputs] {
                lappend tasks [pin_job $info $corner $folder $input]
            }
        }
    }

    # run
    set started [clock milliseconds]
    set timing [pool $tasks $workers $progress]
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
