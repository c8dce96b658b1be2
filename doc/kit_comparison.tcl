#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# kit_comparison.tcl : writes the kit comparison document
# ------------------------------------------------------------------------------
# Usage: tclsh doc/kit_comparison.tcl -run TEXT ?-out PATH? ?-cells LIST? ...

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ogsparse.tcl]
source [file join $root lib compare.tcl]

# ---- kit equivalents -----------------------------------------------------------

set pairs {
    ogsp_pg_1   {sg13g2_or2_1  sg13g2_and2_1}
    ogsp_cm2_1  {sg13g2_a21o_1 sg13g2_and2_1}
    ogsp_cm2_2  {sg13g2_a21o_2 sg13g2_and2_2}
}
set corners {typ_1p20V_25C slow_1p08V_125C}
set slew    0.3294
set load    0.0648

# ---- options -------------------------------------------------------------------

# CORNER in a Liberty path is replaced by each corner's name.
set shipped ""
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set shipped [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_CORNER.lib]
}
set options [dict create \
    -run     "" \
    -out     [file join $root doc kit_comparison.rst] \
    -cells   [dict keys $pairs] \
    -ogsp    [file join $root build views lib ogsparse_CORNER.lib] \
    -kitref  [file join $root build kitref lib kitref_CORNER.lib] \
    -shipped $shipped]

# Paths inside the project are shown from its root
proc shown {path} {
    global root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $full
}

proc main {arguments} {
    global options pairs corners slew load
    set options [::ogsp::parse_options $arguments $options]
    if {[string trim [dict get $options -run]] eq ""} {
        error "-run must name the run that made the Liberty files"
    }
    if {[dict get $options -shipped] eq ""} {
        error "PDK_ROOT is not set, so -shipped must be given"
    }
    set cells [dict get $options -cells]
    if {![llength $cells]} {
        error "-cells names no cell"
    }
    foreach cell $cells {
        if {![dict exists $pairs $cell]} {
            error "$cell has no kit equivalent, expected one of [join [dict keys $pairs] {, }]"
        }
    }

    # figures per corner and cell
    set figures {}
    set sources {}
    foreach corner $corners {
        foreach {key option} {ours -ogsp shipped -shipped like -kitref} {
            set path [string map [list CORNER $corner] [dict get $options $option]]
            dict set sources $corner $key [shown $path]
            set library [::ogsp::compare::open_library $path]
            foreach cell $cells {
                set names [expr {$key eq "ours" ? [list $cell] : [dict get $pairs $cell]}]
                set named {}
                foreach name $names {
                    if {[catch {::ogsp::compare::cell_figures $library $name $slew $load} result]} {
                        error [expr {[string first $path $result] < 0 ? "$path: $result" : $result}]
                    }
                    lappend named $name $result
                }
                if {$key eq "ours"} {
                    set result [lindex $named 1]
                } else {
                    set result [::ogsp::compare::combine $named]
                }
                dict set figures $corner $cell $key $result
            }
        }
    }

    set text [::ogsp::compare::document [dict get $options -run] $pairs $corners $figures $sources $slew $load]
    ::ogsp::write_file [dict get $options -out] $text
}

# Any failure is one line on stderr, and the document is left as it was.
if {[catch {main $argv} message]} {
    puts stderr "kit_comparison: [regsub -all {\s+} [string trim $message] { }]"
    exit 1
}
