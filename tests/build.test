# ------------------------------------------------------------------------------
# build.test : keyed run folders, sizing and the LVS stop
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set project [copy_project]
set tool [list tclsh [file join $project ogsparse.tcl]]

proc built_folder {output} {
    if {![regexp -line {^folder\s+(\S+)$} $output -> folder]} {
        error "no run folder in: $output"
    }
    return $folder
}

# ---- keys ----------------------------------------------------------------------

test build-first "a build writes a finished run folder with GDS, LEF and netlists" -body {
    lassign [run_command {*}$tool cell build cm2_1] code output
    set ::first [built_folder $output]
    list $code [lmap name {done ogsp_cm2_1.gds ogsp_cm2_1.lef ogsp_cm2_1.pex.spice ogsp_cm2_1.cdl} {
        file exists [file join $::first $name]
    }]
} -result {0 {1 1 1 1 1}}

test build-reuse "the same sizing and sources reuse the finished folder" -body {
    set stamp [file mtime [file join $::first ogsp_cm2_1.gds]]
    after 1100
    lassign [run_command {*}$tool cell build ogsp_cm2_1 -wn 0.74 -wp 1.12 -l 0.13] code output
    list $code [expr {[built_folder $output] eq $::first}] \
        [expr {[file mtime [file join $::first ogsp_cm2_1.gds]] == $stamp}]
} -result {0 1 1}

test build-edited-script "an edited layout script gets a new key and a new GDS" -body {
    set script [file join $project cells ogsp_cm2_1 ogsp_cm2_1.tcl]
    set channel [open $script a]
    puts $channel "\n# edited copy"
    close $channel
    set started [clock seconds]
    lassign [run_command {*}$tool cell build cm2_1] code output
    set second [built_folder $output]
    list $code [expr {$second ne $::first}] \
        [expr {[file mtime [file join $second ogsp_cm2_1.gds]] >= $started}] \
        [file exists [file join $::first done]]
} -result {0 1 1 1}

test build-sizing-key "another sizing gets another folder with its widths" -body {
    lassign [run_command {*}$tool cell build cm2_1 -wn 0.9] code output
    set folder [built_folder $output]
    set cdl [tcltest::viewFile [file join $folder ogsp_cm2_1.cdl]]
    set extracted [tcltest::viewFile [file join $folder ogsp_cm2_1.lvs.spice]]
    list $code [regexp -line {^MN0 .* w=900\.00n l=130\.00n} $cdl] \
        [regexp {w=0\.9u} $extracted] [regexp -line {^MP0 .* w=1120\.00n} $cdl]
} -result {0 1 1 1}

# ---- LVS stop ------------------------------------------------------------------

test build-lvs-stop "a layout that differs from its CDL stops the build" -body {
    set cdl [file join $project cells ogsp_cm2_1 ogsp_cm2_1.cdl]
    set text [tcltest::viewFile $cdl]
    regsub -line {^MN4 group P_N VSS} $text {MN4 group PPREV_N VSS} text
    regsub -line {^MN5 group PPREV_N VSS} $text {MN5 group P_N VSS} text
    regsub -line {^MN0 merge G_N} $text {MN0 merge P_N} text
    regsub -line {^MN1 merge_stack P_N} $text {MN1 merge_stack G_N} text
    set channel [open $cdl w]
    puts -nonewline $channel $text
    close $channel
    lassign [run_command {*}$tool cell build cm2_1] code output
    set finished [glob -nocomplain -directory [file join $project build runs ogsp_cm2_1] */done]
    list $code [string match "ogsparse: ogsp_cm2_1 layout does not match its sized CDL*" $output] \
        [llength $finished]
} -result {1 1 3}

# ---- two fingers -----------------------------------------------------------------

# A project of its own, because the LVS stop above has broken this one's CDL
set folded [copy_project]
set fresh [list tclsh [file join $folded ogsparse.tcl]]

# Code, width and finger count of each sizing in turn
proc fold_builds {cell args} {
    set results {}
    foreach sizing $args {
        lassign [run_command {*}$::fresh cell build $cell {*}$sizing] code output
        if {$code} {
            lappend results $output
            continue
        }
        set folder [built_folder $output]
        regexp -line {^size\s+(\S+)} $output -> width
        set ng [regexp -inline {ng=\d} [tcltest::viewFile [file join $folder ogsp_$cell.cdl]]]
        lappend results [list $code $width $ng [file exists [file join $folder done]]]
    }
    return $results
}

test build-fold-n "n widths below, at and past one finger's room draw and pass netgen" -body {
    fold_builds cm2_1 {-wn 0.955} {-wn 0.96} {-wn 0.965}
} -result {{0 5.28 ng=1 1} {0 5.28 ng=1 1} {0 9.60 ng=2 1}}

test build-fold-p "p widths below, at and past one finger's room draw and pass netgen" -body {
    fold_builds cm2_1 {-wp 1.235} {-wp 1.24} {-wp 1.245}
} -result {{0 5.28 ng=1 1} {0 5.28 ng=1 1} {0 9.60 ng=2 1}}

test build-fold-most "the greatest widths draw in two fingers" -body {
    fold_builds cm2_1 {-wn 1.92 -wp 2.48}
} -result {{0 9.60 ng=2 1}}

test build-fold-cells "the other cells draw their two-finger plans" -body {
    concat [fold_builds cm2_2 {}] [fold_builds pg_1 {-wn 1.0 -wp 1.5}]
} -result {{0 9.60 ng=2 1} {0 8.64 ng=2 1}}

test build-fold-refused "a width past two fingers is refused on one line before any drawing" -body {
    set runs [file join $folded build runs ogsp_cm2_1]
    set before [glob -nocomplain -directory $runs -types d .* *]
    lassign [run_command {*}$fresh cell build cm2_1 -wn 2.0] code output
    list $code [llength [split $output \n]] $output \
        [expr {[glob -nocomplain -directory $runs -types d .* *] eq $before}]
} -result {1 1 {ogsparse: MN0 would be 2.000 um wide, above the 1.92 um that two fingers get in the row} 1}

# ---- narrow fingers --------------------------------------------------------------

# Builds a sizing and returns the widths of its extracted devices of one kind
proc extracted_widths {cell sizing kind} {
    lassign [run_command {*}$::fresh cell build $cell {*}$sizing] code output
    if {$code} {
        return $output
    }
    set text [tcltest::viewFile [file join [built_folder $output] ogsp_$cell.lvs.spice]]
    set widths [regexp -all -inline -line "sg13_lv_$kind .* w=(\\S+)" $text]
    return [lsort -unique [lmap {line width} $widths {set width}]]
}

test build-finger-least "fingers of the least finger width draw with contact pads and pass netgen" -body {
    concat [fold_builds cm2_1 {-wn 1.0 -wp 0.3}] [fold_builds pg_1 {-wn 0.3 -wp 1.5}]
} -result {{0 10.08 ng=2 1} {0 9.12 ng=2 1}}

test build-finger-least-width "the narrowest fingers keep their width under the gate" -body {
    list [extracted_widths cm2_1 {-wn 1.0 -wp 0.3} pmos] [extracted_widths pg_1 {-wn 0.3 -wp 1.5} nmos]
} -result {0.15u 0.15u}

test build-finger-mixed "a cell of wide n and narrow p fingers draws and passes netgen" -body {
    concat [fold_builds cm2_1 {-wn 1.0 -wp 0.5}] [fold_builds pg_1 {-wn 1.0 -wp 0.5}] \
        [fold_builds cm2_2 {-wn 1.48 -wp 0.6}]
} -result {{0 10.08 ng=2 1} {0 9.12 ng=2 1} {0 10.08 ng=2 1}}

test build-finger-refused "a finger 5 nm below the least finger width is refused on one line" -body {
    set runs [file join $folded build runs ogsp_cm2_1]
    set before [glob -nocomplain -directory $runs -types d .* *]
    lassign [run_command {*}$fresh cell build cm2_1 -wn 1.0 -wp 0.29] code output
    list $code [llength [split $output \n]] $output \
        [expr {[glob -nocomplain -directory $runs -types d .* *] eq $before}]
} -result {1 1 {ogsparse: MP0 would be drawn as fingers of 0.145 um, below the 0.15 um least finger width} 1}

file delete -force $project $folded
cleanupTests
