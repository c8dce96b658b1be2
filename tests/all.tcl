# ------------------------------------------------------------------------------
# all.tcl : project tests, with the listed misses
# ------------------------------------------------------------------------------
# Usage: tclsh tests/all.tcl ?PATTERN?

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

# ---- listed misses -------------------------------------------------------------

# A failing test stays in the suite. Its row in signoff/pending, keyed
# tests:FILE:NAME, keeps it from failing the run.
set listed {}
set pending [file join $root signoff pending]
if {[file readable $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+):(\S+)\s} $line -> file name]} {
            lappend listed $file:$name
        }
    }
    close $channel
}

# ---- run -----------------------------------------------------------------------

set passed 0
set failed 0
set missed 0
set skipped 0
set problems {}
foreach path [lsort [glob -directory $here $pattern]] {
    set file [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]} {
        lappend problems "$file did not finish"
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    set names [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output]
    foreach {line name} $names {
        if {"$file:$name" in $listed} {
            incr missed
            lappend problems "$file:$name failed (a listed miss)"
        } else {
            incr failed
            lappend problems "$file:$name failed"
        }
    }
    if {$fail > [llength $names] / 2} {
        incr failed [expr {$fail - [llength $names] / 2}]
        lappend problems "$file reported failures it did not name"
    }
    foreach entry $listed {
        lassign [split $entry :] listedFile listedName
        if {$listedFile eq $file && [lsearch -exact $names $listedName] < 0 \
                && [regexp -line "^\\+\\+\\+\\+ $listedName PASSED" $output]} {
            incr failed
            lappend problems "$file:$listedName passes; its row in signoff/pending must go"
        }
    }
}

foreach problem $problems {
    puts $problem
}
if {$skipped} {
    incr failed $skipped
    puts "$skipped tests were skipped, which counts as failing"
}
puts "listed misses: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
