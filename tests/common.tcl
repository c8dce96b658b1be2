# ------------------------------------------------------------------------------
# common.tcl : shared set-up of the project's tests
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {pass error}
set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
tcltest::configure -tmpdir [file join $scratch ogsparse-tests-[pid]]

# tcltest makes the -tmpdir folder but never removes it
proc ::tcltest::cleanupTestsHook {} {
    file delete -force [::tcltest::temporaryDirectory]
}

set testRoot [file dirname [file dirname [file normalize [info script]]]]

# Runs a command with its exit code, output and error text as one list
proc run_command {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output "" output
    set code 0
    if {$status} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        }
    }
    return [list $code $output]
}

# A copy of the project's sources, so a test can patch or break it freely
proc copy_project {} {
    global testRoot
    set copy [file join [tcltest::temporaryDirectory] project[clock microseconds]]
    file mkdir $copy
    foreach item {ogsparse.tcl lib tech cells signoff} {
        file copy [file join $testRoot $item] $copy
    }
    return $copy
}

proc files_below {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[files_below $path]
        } else {
            lappend found $path
        }
    }
    return [lsort $found]
}
