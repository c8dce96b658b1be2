# ------------------------------------------------------------------------------
# adder16_bench.test : Icarus testbench of adder16 and its runner
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set simulate [file join $testRoot blocks adder16 simulate.tcl]
set cases [file join $testRoot tests cases]
set runs 0
set scratchRuns [file join [tcltest::temporaryDirectory] adder16-bench]

# Runs the bench on the given netlists in a work folder of its own
proc bench {netlists args} {
    global simulate cases runs scratchRuns
    set options {}
    foreach netlist $netlists {
        lappend options -netlist [file join $cases $netlist]
    }
    set ::work [file join $scratchRuns sim[incr runs]]
    return [run_command [info nameofexecutable] $simulate {*}$options -work $::work {*}$args]
}

proc lines {output} {
    llength [split [string trim $output] \n]
}

# ---- right and wrong adders --------------------------------------------------

test bench-right "a right adder passes every corner and random vector" -body {
    lassign [bench adder16_right.v -count 200] code output
    list $code $output
} -result {0 {adder16 bench: PASS 251 vectors}}

test bench-right-full "a right adder passes the full 10,000 random vectors" -body {
    lassign [bench adder16_right.v] code output
    list $code $output
} -result {0 {adder16 bench: PASS 10051 vectors}}

test bench-split "two netlists are compiled together" -body {
    lassign [bench {adder16_split_top.v adder16_split_core.v} -count 100] code output
    list $code $output
} -result {0 {adder16 bench: PASS 151 vectors}}

test bench-wrong-carry "a lost carry out of bit 7 fails with one line" -body {
    lassign [bench adder16_wrong_carry.v -count 200] code output
    list $code [lines $output] \
        [string match "adder16 bench: FAIL * of 251 vectors, first adder16 mismatch: *" $output]
} -result {1 1 1}

test bench-unknown-bit "an unknown bit on S is a mismatch" -body {
    lassign [bench adder16_unknown_bit.v -count 20] code output
    list $code [lines $output] [string match "adder16 bench: FAIL 71 of 71 vectors, * S=00X0 *" $output]
} -result {1 1 1}

test bench-late "sums one phase late fail" -body {
    lassign [bench adder16_late.v -count 200] code output
    list $code [lines $output] [string match "adder16 bench: FAIL * of 251 vectors*" $output]
} -result {1 1 1}

test bench-open-high "output latches open on the high phase fail the hold check" -body {
    lassign [bench adder16_open_high.v -count 200] code output
    list $code [lines $output] [string match "adder16 bench: FAIL *, high phase,*" $output]
} -result {1 1 1}

test bench-long-chain "the corner vectors alone catch a lost carry from bit 1 to bit 15" -body {
    lassign [bench adder16_long_chain.v -count 0] code output
    list $code [lines $output] [string match "adder16 bench: FAIL * of 51 vectors*" $output]
} -result {1 1 1}

test bench-seed "the same seed gives the same log and another seed another log" -body {
    bench adder16_wrong_carry.v -count 100 -seed 7
    set first [tcltest::viewFile [file join $::work bench.log]]
    bench adder16_wrong_carry.v -count 100 -seed 7
    set again [tcltest::viewFile [file join $::work bench.log]]
    bench adder16_wrong_carry.v -count 100 -seed 8
    set other [tcltest::viewFile [file join $::work bench.log]]
    list [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1}

# ---- runs that cannot finish -------------------------------------------------

test bench-garbled "a netlist that does not compile fails with one line" -body {
    lassign [bench adder16_garbled.v -count 10] code output
    list $code [lines $output] \
        [string match "simulate: iverilog: *adder16_garbled.v:*: syntax error*" $output] \
        [file exists [file join $::work bench.vvp]]
} -result {1 1 1 0}

test bench-warning "a compile warning fails the run although the sums are right" -body {
    lassign [bench adder16_port_width.v -count 10] code output
    list $code [lines $output] [string match "simulate: iverilog: *warning: Port*" $output]
} -result {1 1 1}

test bench-missing-module "a missing module fails with one line" -body {
    lassign [bench adder16_split_top.v -count 10] code output
    list $code [lines $output] [string match "simulate: iverilog: *Unknown module type: adder16_core*" $output]
} -result {1 1 1}

test bench-stops "a run that ends before the final line fails" -body {
    lassign [bench adder16_stops.v -count 10] code output
    list $code [lines $output] [string match "simulate: the bench ended with no final line*" $output]
} -result {1 1 1}

test bench-missing-netlist "a missing netlist fails with one line and writes nothing" -body {
    lassign [bench adder16_absent.v] code output
    list $code $output [file exists $::work]
} -match glob -result {1 {simulate: cannot read netlist */adder16_absent.v} 0}

test bench-missing-tool "a missing iverilog fails with one line and writes nothing" -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::scratchRuns empty]
    try {
        lassign [bench adder16_right.v] code output
    } finally {
        set ::env(PATH) $saved
    }
    list $code $output [file exists $::work]
} -result {1 {simulate: iverilog is not on PATH} 0}

# ---- options -----------------------------------------------------------------

test bench-options "bad options fail with one line each and write nothing" -body {
    set results {}
    foreach options {
        {}
        {-count}
        {-count 10 -bogus 1}
        {-count ten}
        {-count -1}
        {-seed 1.5}
        {-seed 2147483648}
        {-width 18}
        {-width 4}
    } {
        if {$options eq ""} {
            set ::work [file join $::scratchRuns sim[incr ::runs]]
            lassign [run_command [info nameofexecutable] $simulate -work $::work] code output
        } else {
            lassign [bench adder16_right.v {*}$options] code output
        }
        lappend results [list $code [lines $output] [string match "simulate: *" $output] \
            [file exists $::work]]
    }
    lsort -unique $results
} -result {{1 1 1 0}}

test bench-width "a 16-bit netlist run as the 32-bit adder fails to compile" -body {
    lassign [bench adder16_right.v -width 32 -count 10] code output
    list $code [lines $output] [string match "simulate: iverilog: *Unknown module type: adder32*" $output]
} -result {1 1 1}

# ---- generated netlist and planted fault -------------------------------------

test bench-generated "the committed adder16 netlist passes the full bench" -body {
    set ::work [file join $scratchRuns sim[incr runs]]
    run_command [info nameofexecutable] $simulate \
        -netlist [file join $testRoot blocks adder16 adder16.v] -work $::work
} -result {0 {adder16 bench: PASS 10051 vectors}}

# The routed netlist comes from make adder16, so a run without it fails here
test bench-routed "the routed adder16 netlist passes the full bench" -body {
    set ::work [file join $scratchRuns sim[incr runs]]
    run_command [info nameofexecutable] $simulate \
        -netlist [file join $testRoot build orfs results ihp-sg13g2 adder16 base 6_final.v] -work $::work
} -result {0 {adder16 bench: PASS 10051 vectors}}

# The copy needs the generator, the cell models and the bench as well
set project [copy_project]
foreach item {blocks views} {
    file copy [file join $testRoot $item] $project
}
file mkdir [file join $project tests]
file copy [file join $testRoot tests faults] [file join $project tests faults]

test bench-crossed-carries "crossed group carries in the generator fail the bench" -body {
    set here [pwd]
    cd $project
    try {
        lassign [run_command patch -p1 -i tests/faults/crossed_carries.patch] patched
        lassign [run_command [info nameofexecutable] blocks/adder16/adder16.tcl] generated
        lassign [run_command [info nameofexecutable] blocks/adder16/simulate.tcl \
            -netlist blocks/adder16/adder16.v] code output
    } finally {
        cd $here
    }
    list $patched $generated $code [lines $output] [string match "adder16 bench: FAIL *" $output]
} -result {0 0 1 1 1}

file delete -force $scratchRuns $project
cleanupTests
