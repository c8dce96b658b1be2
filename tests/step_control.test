# ------------------------------------------------------------------------------
# step_control.test : limits of the time step bench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testRoot benches step_control.tcl]
set cases [file join $testRoot tests cases]

# ---- limits --------------------------------------------------------------------

# Each figure's relative limit tried on a large value and its absolute limit
# on a small one, just inside and just past
test score-1 {delay: 0.5% or 0.5 ps} -body {
    list [expr {[::step::score delay 1.0 1.00499] <= 1}] [expr {[::step::score delay 1.0 1.00501] <= 1}] \
        [expr {[::step::score delay 0.01 0.01049] <= 1}] [expr {[::step::score delay 0.01 0.01051] <= 1}] \
        [expr {[::step::score delay 1.0 0.99501] <= 1}] [expr {[::step::score delay 1.0 0.99499] <= 1}]
} -result {1 0 1 0 1 0}

test score-2 {slew: 1% or 1 ps} -body {
    list [expr {[::step::score transition 1.0 1.00999] <= 1}] [expr {[::step::score transition 1.0 1.01001] <= 1}] \
        [expr {[::step::score transition 0.02 0.02099] <= 1}] [expr {[::step::score transition 0.02 0.02101] <= 1}]
} -result {1 0 1 0}

test score-3 {internal energy: 2% or 0.2 fJ} -body {
    list [expr {[::step::score energy 0.1 0.10199] <= 1}] [expr {[::step::score energy 0.1 0.10201] <= 1}] \
        [expr {[::step::score energy 0.002 0.00219] <= 1}] [expr {[::step::score energy 0.002 0.00221] <= 1}]
} -result {1 0 1 0}

test score-4 {a value that is no number is refused} -body {
    ::step::score delay 0.1 nan
} -returnCodes error -result {delay: 'nan' is not a number}

test score-5 {a figure without a limit is refused} -body {
    ::step::score leakage 0.1 0.1
} -returnCodes error -result {no limit for figure 'leakage'}

# ---- worst points --------------------------------------------------------------

proc bench_rows {first second} {
    return [list \
        [list one delay 1.0 $first] [list two delay 1.0 $second] \
        [list one transition 1.0 1.0] [list one energy 1.0 1.0]]
}

test worst-1 {the worst delay is found whichever point comes first} -body {
    list [dict get [::step::worst [bench_rows 1.004 1.001]] delay point] \
        [dict get [::step::worst [bench_rows 1.001 1.004]] delay point]
} -result {one two}

test worst-2 {a figure with no compared point is refused} -body {
    ::step::worst [list [list one delay 1.0 1.0] [list one transition 1.0 1.0]]
} -returnCodes error -result {no energy compared}

test rows-1 {a cell missing under the chosen setting is refused} -body {
    set point [dict create delay 0.1 transition 0.1 energy 0.01 slew 0.0186 load 0.001]
    set results [dict create typ.reference [dict create ogsp_pg_1 [list {rise 0} $point]] typ.chosen {}]
    ::step::rows $results {typ.reference typ.chosen}
} -returnCodes error -result {ogsp_pg_1 has no result under the chosen step at typ.chosen}

# ---- logs ----------------------------------------------------------------------

test log-1 {a garbled ngspice log of a sample fails} -body {
    ::ogsp::spice::read_log [file join $cases step_control_garbled.log] 2 \
        [::ogsp::char::measures arc {outputs Y}]
} -returnCodes error -match glob -result {ngspice log *step_control_garbled.log is garbled (measure delay of run 1 reads '4.1e-1x')}

test log-2 {a sample log cut short fails} -body {
    ::ogsp::spice::read_log [file join $cases step_control_truncated.log] 2 \
        [::ogsp::char::measures arc {outputs Y}]
} -returnCodes error -match glob -result {ngspice log *step_control_truncated.log is truncated (no end mark after run 1)}

cleanupTests
