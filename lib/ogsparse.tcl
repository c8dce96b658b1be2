# ------------------------------------------------------------------------------
# ogsparse.tcl : command dispatch and shared helpers
# ------------------------------------------------------------------------------

namespace eval ::ogsp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable library {ogsp_pg_1 ogsp_cm2_1 ogsp_cm2_2 ogsp_fa_1 ogsp_tgmux2_1}
}

# ---- errors ------------------------------------------------------------------

# A user error carries the errorcode OGSP, so main prints its one line and no trace
proc ::ogsp::fail {message} {
    throw OGSP $message
}

proc ::ogsp::say {message} {
    puts stdout $message
    flush stdout
}

# ---- files -------------------------------------------------------------------

proc ::ogsp::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::ogsp::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# ---- tools -------------------------------------------------------------------

proc ::ogsp::require_tools {tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
}

proc ::ogsp::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $kit]} {
        fail "PDK_ROOT=$::env(PDK_ROOT) holds no ihp-sg13g2 kit"
    }
    return $kit
}

proc ::ogsp::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# ---- options -----------------------------------------------------------------

# Parses "-name value" pairs against a dict of defaults. Every value must be given.
proc ::ogsp::parse_options {words defaults} {
    set options $defaults
    while {[llength $words]} {
        set words [lassign $words name]
        if {![dict exists $defaults $name]} {
            fail "unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        if {![llength $words]} {
            fail "option $name needs a value"
        }
        set words [lassign $words value]
        dict set options $name $value
    }
    return $options
}

proc ::ogsp::positive_number {name value} {
    if {![string is double -strict $value]} {
        fail "$name must be a number, not '$value'"
    }
    if {$value <= 0} {
        fail "$name must be above zero, not $value"
    }
    return $value
}

# ---- dispatch ----------------------------------------------------------------

proc ::ogsp::usage {} {
    return [join {
        "usage: tclsh ogsparse.tcl cell build CELL -wn W -wp W -l L"
        "       tclsh ogsparse.tcl views all | layout | install"
    } \n]
}

proc ::ogsp::dispatch {words} {
    if {![llength $words]} {
        fail "no command given\n[usage]"
    }
    set words [lassign $words group action]
    switch -- $group/$action {
        cell/build    { return [cell_build_command $words] }
        views/all     { return [views_all $words] }
        views/layout  { return [views_layout $words] }
        views/install { return [views_install $words] }
        cell/measure -
        loop/cell -
        loop/block {
            fail "'$group $action' is not built yet; it is listed in signoff/pending"
        }
        default {
            fail "unknown command '[string trim "$group $action"]'\n[usage]"
        }
    }
}

proc ::ogsp::main {argv} {
    if {[catch {dispatch $argv} message options]} {
        if {[dict get $options -errorcode] eq "OGSP"} {
            puts stderr "ogsparse: $message"
        } else {
            puts stderr "ogsparse: internal error: $message"
            puts stderr [dict get $options -errorinfo]
        }
        return 1
    }
    return 0
}

foreach part {cells build views kitref libread datasheet spice driver characterise arcs decks jobs tables liberty verilog} {
    source [file join $::ogsp::root lib $part.tcl]
}
