# ------------------------------------------------------------------------------
# fa_1_hold.test : held-majority bench of ogsp_fa_1
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
set bench [file join $testRoot benches fa_1_hold.tcl]
source $bench
set cases [file join $testRoot tests cases]

# Runs the bench as signoff does, with the given SIGNOFF_ variables
proc run_bench {netlist settings} {
    global bench env
    set folder [file join [temporaryDirectory] run[clock microseconds]]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* typ_1p20V_25C"
    puts $channel ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_tt"
    puts $channel ".temp 25"
    close $channel
    set variables [dict merge [dict create SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 SIGNOFF_WIRE 2f \
        SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist] $settings]
    set assignments [lmap {name value} $variables {
        if {$value eq ""} continue
        set value "$name=$value"
    }]
    set unset [lmap {name value} $variables {
        if {$value ne ""} continue
        list -u $name
    }]
    return [run_command env {*}[concat {*}$unset] {*}$assignments [info nameofexecutable] $bench]
}

proc printed {output} {
    return [lmap {line value} [regexp -all -inline -line {^co_n_excursion = (\S+)$} $output] {
        format %.1f $value
    }]
}

# ---- sequence ------------------------------------------------------------------

test sequence-1 "every input rises and falls with the other two low, then high" -body {
    lassign [::ogsp::hold::sequence] events windows
    lmap window $windows {
        list [dict get $window pin] [dict get $window others] [dict get $window edge]
    }
} -result {{A 0 rise} {A 0 fall} {A 1 rise} {A 1 fall} {B 0 rise} {B 0 fall} {B 1 rise} {B 1 fall} {CI 0 rise} {CI 0 fall} {CI 1 rise} {CI 1 fall}}

# An input left high by the pass before would make a rising window with no edge
test sequence-2 "each window opens with its input switching and the other two at the held level" -body {
    lassign [::ogsp::hold::sequence] events windows
    set faults {}
    foreach window $windows {
        set levels [dict create A 0 B 0 CI 0]
        set after {}
        foreach event $events {
            lassign $event time pin level
            if {$time < [dict get $window from]} {
                dict set levels $pin $level
            } elseif {$time == [dict get $window from]} {
                lappend after $pin $level
            }
        }
        set pin [dict get $window pin]
        set target [expr {[dict get $window edge] eq "rise"}]
        if {$after ne [list $pin $target] || [dict get $levels $pin] == $target} {
            lappend faults "$pin [dict get $window edge]: no edge"
        }
        dict for {other level} $levels {
            if {$other ne $pin && $level != [dict get $window others]} {
                lappend faults "$pin [dict get $window edge]: $other at $level"
            }
        }
    }
    set faults
} -result {}

# ---- figures -------------------------------------------------------------------

test excursion-1 "with the other inputs low, CO_N departs by its fall below VDD" -body {
    format %.1f [::ogsp::hold::excursion 0 1.08 1.2]
} -result 10.0

test excursion-2 "with the other inputs high, CO_N departs by its rise above ground" -body {
    format %.1f [::ogsp::hold::excursion 1 0.12 1.2]
} -result 10.0

test excursion-3 "an extreme of 0.3 V reads 75 % below VDD and 25 % above ground" -body {
    list [format %.1f [::ogsp::hold::excursion 0 0.3 1.2]] [format %.1f [::ogsp::hold::excursion 1 0.3 1.2]]
} -result {75.0 25.0}

test figures-1 "an input crossing outside its window stops the bench" -body {
    set window [dict create pin B others 0 edge rise from 10.0 to 13.0]
    ::ogsp::hold::figures [list $window] {co_0 1.19 input_0 14.2e-9 sum_0 10.3e-9} 1.2
} -returnCodes error -result {input_0 at 1.42e-08 s lies outside its window}

test figures-2 "an S_N edge before its window stops the bench" -body {
    set window [dict create pin B others 0 edge rise from 10.0 to 13.0]
    ::ogsp::hold::figures [list $window] {co_0 1.19 input_0 10.05e-9 sum_0 9.9e-9} 1.2
} -returnCodes error -result {sum_0 at 9.9e-09 s lies outside its window}

test figures-3 "a run without its CO_N measure stops the bench" -body {
    set window [dict create pin B others 0 edge rise from 10.0 to 13.0]
    ::ogsp::hold::figures [list $window] {input_0 10.05e-9 sum_0 10.3e-9} 1.2
} -returnCodes error -match glob -result {key "co_0" not known*}

# ---- whole bench ---------------------------------------------------------------

# The stand-in moves CO_N by 30 % of VDD in exactly the four B windows
test standin-1 "the bench reads the stand-in's known 30 % pulses and nothing else" -body {
    lassign [run_bench [file join $cases fa_1_hold_standin.spice] {}] code output
    list $code [printed $output]
} -result {0 {0.0 0.0 0.0 0.0 30.0 30.0 30.0 30.0 0.0 0.0 0.0 0.0}}

test standin-dead "a cell whose outputs never move fails the bench" -body {
    lassign [run_bench [file join $cases fa_1_hold_dead.spice] {}] code output
    list $code [string match "fa_1_hold: ngspice reported an error *" $output]
} -result {1 1}

test errors-wire "a missing or garbled wire load stops the bench" -body {
    set netlist [file join $cases fa_1_hold_standin.spice]
    list [run_bench $netlist {SIGNOFF_WIRE ""}] [run_bench $netlist {SIGNOFF_WIRE ten}]
} -result {{1 {fa_1_hold: SIGNOFF_WIRE is not set}} {1 {fa_1_hold: SIGNOFF_WIRE 'ten' is not a capacitance in fF, such as 2f}}}

test errors-netlist "a missing netlist stops the bench" -body {
    run_bench [file join $cases fa_1_hold_none.spice] {}
} -match glob -result {1 {fa_1_hold: cannot read *fa_1_hold_none.spice}}

test errors-vdd "a garbled supply stops the bench" -body {
    run_bench [file join $cases fa_1_hold_standin.spice] {SIGNOFF_VDD high}
} -result {1 {fa_1_hold: SIGNOFF_VDD 'high' is not a supply voltage}}

cleanupTests
