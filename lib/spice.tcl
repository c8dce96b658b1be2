# ------------------------------------------------------------------------------
# spice.tcl : ngspice sessions on the IHP SG13G2 models
# ------------------------------------------------------------------------------

namespace eval ::ogsp::spice {
    variable kit     ihp-sg13g2
    variable program ngspice

    # log markers
    variable runMark   ogsp_run
    variable endMark   ogsp_end
    variable shortMark ogsp_short
}

# ---- kit ---------------------------------------------------------------------

# Errors a user can act on carry the errorcode OGSP, so the command line
# prints them as one message without a trace.
proc ::ogsp::spice::fail {message} {
    return -code error -errorcode OGSP $message
}

proc ::ogsp::spice::kit_root {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return [file join [file normalize $::env(PDK_ROOT)] $kit]
}

proc ::ogsp::spice::spiceinit {} {
    return [file join [kit_root] libs.tech ngspice .spiceinit]
}

# The machine's own PDK names another kit, and the kit's .spiceinit builds the
# model and OSDI paths from $PDK_ROOT/$PDK, so both are set for every child.
# The log is taken from standard output, because ngspice -o detaches it and the
# pipe would then end long before the session does.
proc ::ogsp::spice::command {folder deck} {
    variable kit
    variable program
    set root [file dirname [kit_root]]
    return [list env -C $folder PDK=$kit PDK_ROOT=$root OMP_NUM_THREADS=1 \
        $program -b $deck]
}

# ---- decks -------------------------------------------------------------------

proc ::ogsp::spice::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc ::ogsp::spice::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -translation lf
    set text [read $channel]
    close $channel
    return $text
}

# job folder
proc ::ogsp::spice::prepare {folder deck files} {
    set init [spiceinit]
    if {![file readable $init]} {
        error "no file $init"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $init [file join $folder .spiceinit]
    write_text [file join $folder deck.sp] $deck
    foreach {name text} $files {
        write_text [file join $folder $name] $text
    }
}

# corner lines
proc ::ogsp::spice::corner_lines {corner} {
    return [list \
        ".lib cornerMOSlv.lib [dict get $corner section]" \
        ".temp [dict get $corner temp]" \
        ".option noinit"]
}

proc ::ogsp::spice::number {value} {
    return [format %.10g $value]
}

# ---- log reading -------------------------------------------------------------

# Lines that mean ngspice did not do what the deck asked, even where its exit
# status is still zero (errors inside .control leave it at zero).
proc ::ogsp::spice::fault_line {text} {
    set pattern {(?i)(\merror\M|failed|\maborted\M|\mfatal\M|timestep too small|singular matrix|no convergence|not found|skipped|no such|can't|cannot|unknown)}
    foreach line [split [string map {\r \n} $text] \n] {
        if {[regexp $pattern $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# measures of a log, one dict per run
# A run marked short ended before its output settled. It carries short 1 and
# only the measures taken before the mark, for the caller to run it again.
proc ::ogsp::spice::read_log {path runs names} {
    variable runMark
    variable endMark
    variable shortMark
    if {![file exists $path]} {
        error "ngspice log $path is missing"
    }
    set text [read_text $path]
    if {[regexp {[^\t\n\r\x20-\x7e]} $text]} {
        error "ngspice log $path is garbled (it holds non-text bytes)"
    }
    set fault [fault_line $text]
    if {$fault ne ""} {
        error "ngspice reported an error in $path: $fault"
    }

    set results {}
    set current -1
    set ended 0
    foreach line [split [string map {\r \n} $text] \n] {
        set line [string trim $line]
        if {[regexp "^$runMark\\s+(\\S+)\$" $line -> index]} {
            if {$ended} {
                error "ngspice log $path is garbled (a run follows the end mark)"
            }
            if {$index ne [expr {$current + 1}]} {
                error "ngspice log $path is garbled (run '$index' follows run $current)"
            }
            if {$current >= 0} {
                check_run $path $current [lindex $results end] $names
            }
            set current $index
            lappend results {}
            continue
        }
        if {$line eq $endMark} {
            set ended 1
            continue
        }
        if {$current < 0 || $ended} {
            continue
        }
        if {$line eq $shortMark} {
            lset results end [dict replace [lindex $results end] short 1]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s*(\S*)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        set run [lindex $results end]
        if {[dict exists $run $name]} {
            error "ngspice log $path is garbled (measure $name appears twice in run $current)"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            error "ngspice log $path is garbled (measure $name of run $current reads '$value')"
        }
        dict set run $name [expr {double($value)}]
        lset results end $run
    }

    if {!$ended} {
        error "ngspice log $path is truncated (no end mark after run $current)"
    }
    if {$current >= 0} {
        check_run $path $current [lindex $results end] $names
    }
    if {[llength $results] != $runs} {
        error "ngspice log $path holds [llength $results] runs, not $runs"
    }
    return $results
}

proc ::ogsp::spice::check_run {path index run names} {
    if {[dict exists $run short]} {
        return
    }
    foreach name $names {
        if {![dict exists $run $name]} {
            error "ngspice log $path has no measure $name in run $index"
        }
    }
}

# ---- single session ----------------------------------------------------------

# one session, waited for
proc ::ogsp::spice::run {folder runs names} {
    set status [catch {exec {*}[command $folder deck.sp] 2>@1} console]
    write_text [file join $folder deck.log] $console
    if {$status} {
        error "ngspice failed in $folder: [exit_reason $console]"
    }
    return [read_log [file join $folder deck.log] $runs $names]
}

# first line explaining a failure
proc ::ogsp::spice::exit_reason {console} {
    set line [fault_line $console]
    if {$line ne ""} {
        return $line
    }
    foreach line [split $console \n] {
        if {[string trim $line] ne "" && ![string match {\**} [string trim $line]]} {
            return [string trim $line]
        }
    }
    return "ngspice exited with an error and no message"
}

# ---- preflight ---------------------------------------------------------------

# model check
proc ::ogsp::spice::preflight {workdir} {
    variable endMark
    variable runMark
    set folder [file join $workdir preflight]
    set deck [join [list \
        "* ogsparse preflight" \
        {*}[corner_lines {section mos_tt temp 25}] \
        "Vdrain drain 0 1.2" \
        "Vgate gate 0 1.2" \
        "XN0 drain gate 0 0 sg13_lv_nmos w=740n l=130n ng=1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let drain_current = -i(vdrain)" \
        "echo $runMark 0" \
        "print drain_current" \
        "echo $endMark" \
        ".endc" \
        ".end" \
        ""] \n]

    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    if {[catch {
        prepare $folder $deck {}
        set runs [run $folder 1 drain_current]
    } message]} {
        fail "ngspice could not load the IHP models from PDK_ROOT=$root: [lindex [split $message \n] 0]"
    }
    return [check_drain [dict get [lindex $runs 0] drain_current] $root]
}

# An on 0.74/0.13 nmos at 1.2 V draws a few hundred uA, so a current outside
# 10 uA to 10 mA means the models loaded wrongly.
proc ::ogsp::spice::check_drain {current root} {
    if {$current < 1e-5 || $current > 1e-2} {
        fail "ngspice could not load the IHP models from PDK_ROOT=$root: an on nmos draws $current A"
    }
    return $current
}
