# ------------------------------------------------------------------------------
# simulate.tcl : Icarus run of the adder16 testbench
# ------------------------------------------------------------------------------
# Usage: tclsh blocks/adder16/simulate.tcl -netlist FILE ?-netlist FILE?
#        ?-count N? ?-seed N? ?-width N? ?-work DIR?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

proc fail {message} {
    puts stderr "simulate: $message"
    exit 1
}

# ---- options -----------------------------------------------------------------

set netlists {}
set options [dict create -count 10000 -seed 1 -width 16 -work ""]
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {name value} $argv {
    if {$name eq "-netlist"} {
        lappend netlists $value
    } elseif {[dict exists $options $name]} {
        dict set options $name $value
    } else {
        fail "unknown option $name (known: -netlist, [join [dict keys $options] {, }])"
    }
}
if {![llength $netlists]} {
    fail "no -netlist given"
}
set count [dict get $options -count]
if {![string is digit -strict $count] || [string length $count] > 7} {
    fail "-count must be a whole number of vectors below 10000000, not $count"
}
set count [scan $count %d]
set seed [dict get $options -seed]
if {![string is digit -strict $seed] || $seed > 2147483647} {
    fail "-seed must be a whole number from 0 to 2147483647, not $seed"
}
set seed [scan $seed %d]
set width [dict get $options -width]
if {![string is digit -strict $width] || $width < 8 || $width > 64 || $width % 4} {
    fail "-width must be a multiple of 4 from 8 to 64, not $width"
}
set width [scan $width %d]
set top adder$width

# ---- inputs ------------------------------------------------------------------

set sources {}
foreach netlist $netlists {
    if {![file isfile $netlist] || ![file readable $netlist]} {
        fail "cannot read netlist $netlist"
    }
    lappend sources [file normalize $netlist]
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set kitModels [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set kitCells [file join $kitModels sg13g2_stdcell.v]
set kitPrimitives [file join $kitModels sg13g2_udp.v]
set cells [lsort [glob -nocomplain -directory [file join $root views verilog] *.v]]
if {![llength $cells]} {
    fail "no cell models in [file join $root views verilog]"
}
set bench [file join $here adder16_tb.v]
foreach path [list $kitCells $kitPrimitives $bench] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

set work [dict get $options -work]
if {$work eq ""} {
    set work [file join $root build adder16 sim [file rootname [file tail [lindex $netlists 0]]]]
}
set work [file normalize $work]
if {[file exists $work] && ![file isdirectory $work]} {
    fail "work folder $work is a file"
}

# ---- compile -----------------------------------------------------------------

file mkdir $work
set image [file join $work bench.vvp]
set log [file join $work bench.log]
file delete -force $image $log

# The bench comes first so that its timescale covers netlists that have none
set command [list iverilog -g2012 -o $image -s adder16_tb -DDUT=$top \
    -Padder16_tb.WIDTH=$width -Padder16_tb.COUNT=$count -Padder16_tb.SEED=$seed \
    $bench {*}$sources {*}$cells $kitCells $kitPrimitives]
set status [catch {exec {*}$command 2>@1} output]

# Icarus cannot model the kit's ifnone paths on edges and says so for
# every one. Only these lines are dropped, and nothing else may remain.
proc harmless {line} {
    global kitCells
    set prefix $kitCells:
    if {[string first $prefix $line] != 0} {
        return 0
    }
    set rest [string range $line [string length $prefix] end]
    return [regexp {^\d+: sorry: ifnone with an edge-sensitive path is not supported\.$} $rest]
}

set messages {}
foreach line [split $output \n] {
    if {[string trim $line] eq "" || [harmless $line]
            || $line eq "child process exited abnormally"} {
        continue
    }
    lappend messages $line
}
if {$status || [llength $messages] || ![file exists $image]} {
    file delete -force $image
    if {[llength $messages]} {
        fail "iverilog: [lindex $messages 0] ([llength $messages] lines of messages)"
    }
    fail "iverilog failed with no message"
}

# ---- run ---------------------------------------------------------------------

set status [catch {exec vvp -n $image >$log 2>@1} output]
set channel [open $log r]
set text [read $channel]
close $channel
set finals [regexp -all -inline -line "^$top bench: (?:PASS|FAIL) .*\$" $text]
if {$status} {
    fail "vvp stopped before the end of the bench, log in $log"
}
if {[llength $finals] != 1} {
    fail "the bench ended with no final line, log in $log"
}
set final [lindex $finals 0]
if {![regexp -line "^$top bench: (\\d+) corner and (\\d+) random vectors" $text -> corners random]
        || $random != $count} {
    fail "the bench did not say it would run $count random vectors, log in $log"
}
set expected [expr {$corners + $count}]
if {[regexp "^$top bench: PASS (\\d+) vectors\$" $final -> vectors]} {
    if {$vectors != $expected} {
        fail "$final, expected $expected, log in $log"
    }
    puts $final
    exit 0
}
if {[regexp "^$top bench: FAIL \\d+ of (\\d+) vectors\$" $final]} {
    set mismatch [regexp -inline -line "^$top mismatch: .*\$" $text]
    puts "$final, first [lindex $mismatch 0], log in $log"
    exit 1
}
fail "unreadable final line: $final"
