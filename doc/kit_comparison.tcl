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
    ogsp_pg_1      {sg13g2_or2_1  sg13g2_and2_1}
    ogsp_cm2_1     {sg13g2_a21o_1 sg13g2_and2_1}
    ogsp_cm2_2     {sg13g2_a21o_2 sg13g2_and2_2}
    ogsp_tgmux2_1  {sg13g2_mux2_1}
}

# Two-cell equivalents whose worst arc takes an input edge that switches one
# of the two outputs only. Any one input of ogsp_pg_1 turns either its OR or
# its AND, never both. GP_N does not take GPREV_N, the input of the worst arc
# of ogsp_cm2_1 at both corners and of ogsp_cm2_2 at slow_1p08V_125C. The
# characteriser drives ogsp_cm2_2's P_N to GG_N arc with PPREV_N high, which
# holds GP_N.
set oneOutput {ogsp_pg_1 ogsp_cm2_1 ogsp_cm2_2}

# Gates list their input pins and nets, then the output pin and net. A path
# stage is {cell entry output}, and an empty entry takes any input.
set adders {
    ogsp_fa_1 {
        gates {
            sg13g2_xor2_1   {A  A      B  B         X  half}
            sg13g2_xnor2_1  {A  half   B  CI        Y  S_N}
            sg13g2_nand2_1  {A  A      B  B         Y  both_n}
            sg13g2_o21ai_1  {A1 A      A2 B  B1 CI  Y  either_n}
            sg13g2_and2_1   {A  both_n B  either_n  X  CO_N}
        }
        paths {
            S_N {
                {{sg13g2_xor2_1  {} X} {sg13g2_xnor2_1 A Y}}
                {{sg13g2_xnor2_1 B  Y}}
            }
            CO_N {
                {{sg13g2_nand2_1 {} Y} {sg13g2_and2_1 A X}}
                {{sg13g2_o21ai_1 {} Y} {sg13g2_and2_1 B X}}
            }
        }
    }
}
set corners {typ_1p20V_25C slow_1p08V_125C}
set slew    0.3294
set load    0.0648

# ---- options -------------------------------------------------------------------

# CORNER in a Liberty path is replaced by each corner's name. The cells are
# by default those of the library that have an equivalent here.
set shipped ""
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set shipped [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_CORNER.lib]
}
set options [dict create \
    -run     "" \
    -out     [file join $root doc kit_comparison.rst] \
    -cells   [lmap cell $::ogsp::library {
        if {![dict exists $pairs $cell] && ![dict exists $adders $cell]} continue
        set cell
    }] \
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

# Figures of a cell, or of its kit equivalent, from one library
proc figures_of {library key cell} {
    global pairs adders slew load
    if {[dict exists $adders $cell]} {
        set paths [dict get $adders $cell paths]
        if {$key eq "ours"} {
            return [::ogsp::compare::output_figures $library $cell [dict keys $paths] $slew $load]
        }
        return [::ogsp::compare::standin_figures $library [dict keys [dict get $adders $cell gates]] $paths $slew $load]
    }
    if {$key eq "ours"} {
        return [::ogsp::compare::cell_figures $library $cell $slew $load]
    }
    set named {}
    foreach name [dict get $pairs $cell] {
        lappend named $name [::ogsp::compare::cell_figures $library $name $slew $load]
    }
    return [::ogsp::compare::combine $named]
}

proc main {arguments} {
    global options pairs adders oneOutput corners slew load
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
        if {![dict exists $pairs $cell] && ![dict exists $adders $cell]} {
            error "$cell has no kit equivalent, expected one of [join [concat [dict keys $pairs] [dict keys $adders]] {, }]"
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
                if {[catch {figures_of $library $key $cell} result]} {
                    error [expr {[string first $path $result] < 0 ? "$path: $result" : $result}]
                }
                dict set figures $corner $cell $key $result
            }
        }
    }

    set single {}
    foreach cell $cells {
        if {$cell in $oneOutput} {
            lappend single $cell
        }
    }
    set text [::ogsp::compare::document [dict get $options -run] $pairs $adders $single $corners $figures $sources $slew $load]
    ::ogsp::write_file [dict get $options -out] $text
}

# Any failure is one line on stderr, and the document is left as it was.
if {[catch {main $argv} message]} {
    puts stderr "kit_comparison: [regsub -all {\s+} [string trim $message] { }]"
    exit 1
}
