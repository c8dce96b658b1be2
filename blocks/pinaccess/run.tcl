# ------------------------------------------------------------------------------
# run.tcl : route the pin-access array with ORFS and check it
# ------------------------------------------------------------------------------
# Usage: tclsh blocks/pinaccess/run.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

proc fail {message} {
    puts stderr "pinaccess: $message"
    exit 1
}

# ---- tools and views ---------------------------------------------------------

if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    fail "FLOW_HOME names no ORFS flow folder"
}
foreach tool {make openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach pattern {build/views/lef/ogsp_*.lef build/gds/ogsp_*.gds
        build/views/lib/ogsparse_typ_1p20V_25C.lib} {
    if {![llength [glob -nocomplain -directory $root $pattern]]} {
        fail "nothing matches $pattern; make views first"
    }
}

# ---- flow --------------------------------------------------------------------

set work [file join $root build orfs]
set design ihp-sg13g2/pinaccess/base
set makeLog [file join $work pinaccess.make.log]
file mkdir $work
set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : [exec nproc]}]
set arguments [list -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $here config.mk] \
    WORK_HOME=$work NUM_CORES=$cores]

if {[catch {exec make {*}$arguments clean_all >$makeLog 2>@1}]} {
    fail "ORFS could not clean the last run (see $makeLog)"
}
set started [clock milliseconds]
set flowStatus [catch {exec make {*}$arguments >>$makeLog 2>@1}]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "pinaccess: ORFS %s after %.0f s on %s cores (log %s)" \
    [expr {$flowStatus ? "stopped" : "finished"}] $seconds $cores $makeLog]

# ---- check -------------------------------------------------------------------

# The check runs even when the flow stops, so that a pin the router cannot
# reach is named from the router's own log
set ::env(PINACCESS_ODB)   [file join $work results $design 6_final.odb]
set ::env(PINACCESS_PLACE) [file join $here pinaccess.place]
set ::env(PINACCESS_DRC)   [file join $work reports $design 5_route_drc.rpt]
set ::env(PINACCESS_LOG)   [file join $work logs $design 5_2_route.log]
set ::env(PINACCESS_TABLE) [file join $work reports $design pin_access.txt]
set checkStatus [catch {exec openroad -no_init -no_splash -exit [file join $here access.tcl] \
    >@stdout 2>@stderr}]
if {$checkStatus} {
    exit 1
}
if {$flowStatus} {
    fail "ORFS stopped (see $makeLog)"
}
