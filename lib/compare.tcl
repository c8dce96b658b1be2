# ------------------------------------------------------------------------------
# compare.tcl : library cells against their kit equivalents
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] libread.tcl]

namespace eval ::ogsp::compare {
    variable units {time_unit 1ns voltage_unit 1V leakage_power_unit 1pW}
}

# ---- reading -------------------------------------------------------------------

# Every figure is taken in ns, pF, V and pW, so a library in other units stops
# the comparison rather than be converted.
proc ::ogsp::compare::open_library {path} {
    variable units
    set library [::ogsp::libread::read $path]
    dict for {name expected} $units {
        set value [::ogsp::libread::attribute $library $name $path]
        if {[string tolower $value] ne [string tolower $expected]} {
            error "$path: $name is '$value', not $expected"
        }
    }
    set capacitance [join [lindex [::ogsp::libread::attribute $library capacitive_load_unit $path] 0] ,]
    if {[string tolower $capacitance] ne "1,pf"} {
        error "$path: capacitive_load_unit is ($capacitance), not (1,pf)"
    }
    return $library
}

# A point outside the indices would be extrapolated, so it stops the read.
proc ::ogsp::compare::read_point {library group owner slew load} {
    set table [::ogsp::libread::table $library $group]
    foreach key {index_1 index_2} value [list $slew $load] {
        set index [dict get $table $key]
        if {$value < [lindex $index 0] || $value > [lindex $index end]} {
            error "$owner [dict get $group type] spans $key [lindex $index 0] to [lindex $index end], which leaves out $value"
        }
    }
    return [::ogsp::libread::lookup $table $slew $load]
}

proc ::ogsp::compare::first {group type owner} {
    set found [lindex [::ogsp::libread::children $group $type] 0]
    if {$found eq ""} {
        error "$owner has no $type"
    }
    return $found
}

proc ::ogsp::compare::condition {group} {
    if {[dict exists $group attributes when]} {
        return [dict get $group attributes when]
    }
    return ""
}

# ---- figures -------------------------------------------------------------------

# Area, mean leakage, worst delay at one point, and the energy in fJ of the
# arc that sets it. Energy is empty when the cell holds no internal power.
proc ::ogsp::compare::cell_figures {library name slew load} {
    set cell [::ogsp::libread::cell $library $name]
    set figures [dict create \
        area    [::ogsp::libread::number $cell area "cell $name"] \
        leakage [::ogsp::libread::number $cell cell_leakage_power "cell $name"] \
        delay   "" \
        energy  ""]

    # worst arc
    set worst ""
    foreach pin [::ogsp::libread::children $cell pin] {
        set output [lindex [dict get $pin args] 0]
        foreach timing [::ogsp::libread::children $pin timing] {
            set related [::ogsp::libread::attribute $timing related_pin "timing of $name pin $output"]
            set arc "$related to $output"
            if {[condition $timing] ne ""} {
                append arc " when [condition $timing]"
            }
            foreach type {cell_rise cell_fall} {
                set delay [read_point $library [first $timing $type "$name $arc"] "$name $arc" $slew $load]
                if {$worst eq "" || $delay > [dict get $figures delay]} {
                    set worst [list $pin $related [condition $timing]]
                    dict set figures delay $delay
                    dict set figures arc "$arc, [string range $type 5 end]"
                }
            }
        }
    }
    if {$worst eq ""} {
        error "cell $name has no timing"
    }

    # energy of that arc
    set held 0
    foreach candidate [::ogsp::libread::children $cell pin] {
        incr held [llength [::ogsp::libread::children $candidate internal_power]]
    }
    if {!$held} {
        return $figures
    }
    lassign $worst pin related when
    foreach power [::ogsp::libread::children $pin internal_power] {
        if {[::ogsp::libread::attribute $power related_pin "internal_power of $name"] eq $related
                && [condition $power] eq $when} {
            set owner "$name internal_power of [dict get $figures arc]"
            set energy 0.0
            foreach type {rise_power fall_power} {
                set energy [expr {$energy + [read_point $library [first $power $type $owner] $owner $slew $load]}]
            }
            dict set figures energy [expr {$energy * 1e3}]
            return $figures
        }
    }
    error "cell $name has no internal_power for its worst arc, [dict get $figures arc]"
}

# Kit cells that stand in together add their area, leakage and energy, and
# the slower of them sets the delay.
proc ::ogsp::compare::combine {named} {
    set total [dict create area 0.0 leakage 0.0 delay "" energy 0.0 arc ""]
    foreach {name figures} $named {
        foreach key {area leakage} {
            dict set total $key [expr {[dict get $total $key] + [dict get $figures $key]}]
        }
        if {[dict get $figures energy] eq "" || [dict get $total energy] eq ""} {
            dict set total energy ""
        } else {
            dict set total energy [expr {[dict get $total energy] + [dict get $figures energy]}]
        }
        if {[dict get $total delay] eq "" || [dict get $figures delay] > [dict get $total delay]} {
            dict set total delay [dict get $figures delay]
            dict set total arc "$name [dict get $figures arc]"
        }
    }
    return $total
}

# ---- paths ---------------------------------------------------------------------

# Worst delay of one stage over its timing groups into output, from entry or,
# with entry empty, from every input. With transition set, the larger output
# transition of those groups is given too, even where another arc sets the
# delay.
proc ::ogsp::compare::stage {library name entry output slew load {transition 1}} {
    set cell [::ogsp::libread::cell $library $name]
    set pin [::ogsp::libread::pin $cell $output]
    if {$entry ne ""} {
        ::ogsp::libread::pin $cell $entry
    }
    set figures [dict create delay "" arc "" transition ""]
    foreach timing [::ogsp::libread::children $pin timing] {
        set related [::ogsp::libread::attribute $timing related_pin "timing of $name pin $output"]
        if {$entry ne "" && $entry ni $related} {
            continue
        }
        set arc "$related to $output"
        if {[condition $timing] ne ""} {
            append arc " when [condition $timing]"
        }
        foreach type {cell_rise cell_fall} {
            set delay [read_point $library [first $timing $type "$name $arc"] "$name $arc" $slew $load]
            if {[dict get $figures delay] eq "" || $delay > [dict get $figures delay]} {
                dict set figures delay $delay
                dict set figures arc "$arc, [string range $type 5 end]"
            }
        }
        if {!$transition} {
            continue
        }
        foreach type {rise_transition fall_transition} {
            set value [read_point $library [first $timing $type "$name $arc"] "$name $arc" $slew $load]
            if {[dict get $figures transition] eq "" || $value > [dict get $figures transition]} {
                dict set figures transition $value
            }
        }
    }
    if {[dict get $figures delay] eq ""} {
        if {$entry eq ""} {
            error "cell $name has no timing into $output"
        }
        error "cell $name has no timing from $entry to $output"
    }
    return $figures
}

# A path is a list of stages {cell entry output}. Only the first stage may
# leave its entry empty. The pin that the path enters next loads each stage,
# and the comparison's load the last.
proc ::ogsp::compare::path_delay {library path slew load} {
    if {![llength $path]} {
        error "a path holds no stage"
    }
    set total 0.0
    set arcs {}
    foreach current $path next [lrange $path 1 end] {
        lassign $current name entry output
        set stageLoad $load
        if {$next ne ""} {
            lassign $next nextName nextEntry
            if {$nextEntry eq ""} {
                error "a path enters $nextName on no pin after its first stage"
            }
            set pin [::ogsp::libread::pin [::ogsp::libread::cell $library $nextName] $nextEntry]
            set stageLoad [::ogsp::libread::number $pin capacitance "cell $nextName pin $nextEntry"]
        }
        set figures [stage $library $name $entry $output $slew $stageLoad]
        set total [expr {$total + [dict get $figures delay]}]
        set slew [dict get $figures transition]
        lappend arcs "$name [dict get $figures arc]"
    }
    return [dict create delay $total arc [join $arcs ", then "]]
}

proc ::ogsp::compare::worst_path {library paths slew load} {
    set worst ""
    foreach path $paths {
        set figures [path_delay $library $path $slew $load]
        if {$worst eq "" || [dict get $figures delay] > [dict get $worst delay]} {
            set worst $figures
        }
    }
    if {$worst eq ""} {
        error "an output has no path"
    }
    return $worst
}

proc ::ogsp::compare::sums {library names} {
    set total [dict create area 0.0 leakage 0.0]
    foreach name $names {
        set cell [::ogsp::libread::cell $library $name]
        foreach key {area leakage} attribute {area cell_leakage_power} {
            dict set total $key [expr {[dict get $total $key] + [::ogsp::libread::number $cell $attribute "cell $name"]}]
        }
    }
    return $total
}

# Kit gates that stand in together in series add their area and leakage, and
# each output takes the worst of its paths. Paths are given per output.
proc ::ogsp::compare::standin_figures {library gates paths slew load} {
    set figures [sums $library $gates]
    dict for {output outputPaths} $paths {
        dict set figures outputs $output [worst_path $library $outputPaths $slew $load]
    }
    return $figures
}

# A library cell's own figure for an output is its worst arc into it
proc ::ogsp::compare::output_figures {library name outputs slew load} {
    set figures [sums $library [list $name]]
    foreach output $outputs {
        set worst [stage $library $name "" $output $slew $load 0]
        dict set figures outputs $output [dict create delay [dict get $worst delay] arc [dict get $worst arc]]
    }
    return $figures
}

# ---- document ------------------------------------------------------------------

proc ::ogsp::compare::value {figure number} {
    if {$number eq ""} {
        return "not given"
    }
    return [format [dict get {area %.2f delay %.4f leakage %.1f energy %.2f ratio %.2f} $figure] $number]
}

proc ::ogsp::compare::list_table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set mark "*"
        foreach item $row {
            lappend lines "   $mark - $item"
            set mark " "
        }
    }
    return [join $lines \n]
}

proc ::ogsp::compare::heading {text mark {over 0}} {
    set rule [string repeat $mark [string length $text]]
    return [expr {$over ? "$rule\n$text\n$rule" : "$text\n$rule"}]
}

# A row of figure, ours, shipped and like for like, with both ratios
proc ::ogsp::compare::figure_row {label figure ours shipped like} {
    set row [list $label [value $figure $ours]]
    foreach kit [list $shipped $like] {
        lappend row [value $figure $kit]
        if {$ours eq "" || $kit eq "" || $kit == 0} {
            lappend row "not given"
        } else {
            lappend row [value ratio [expr {$ours / $kit}]]
        }
    }
    return $row
}

proc ::ogsp::compare::path_text {path} {
    set stages {}
    foreach current $path {
        lassign $current name entry
        lappend stages [expr {$entry eq "" ? "$name (any input)" : "$name pin $entry"}]
    }
    return [join $stages ", then "]
}

proc ::ogsp::compare::series {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# The document from the figures of every corner. Figures are held per corner
# and cell as a dict of ours, shipped and like. Pairs give the kit cells of
# one-stage equivalents, and adders the gates and paths of each stand-in in
# series. Single names the two-cell equivalents whose worst arc takes an input
# edge that switches one of the two kit outputs only.
proc ::ogsp::compare::document {run pairs adders single corners figures sources slew load} {
    foreach cell $single {
        if {![dict exists $pairs $cell] || [llength [dict get $pairs $cell]] != 2} {
            error "$cell is named as a two-cell equivalent, but has no kit equivalent of two cells"
        }
    }
    set units {area um2 delay ns leakage pW energy fJ}
    set names {area Area delay {Worst delay} leakage {Mean leakage} energy {Energy of the worst arc}}
    set cells {}
    set stacks {}
    foreach cell [dict keys [dict get $figures [lindex $corners 0]]] {
        if {[dict exists $adders $cell]} {
            lappend stacks $cell
        } else {
            lappend cells $cell
        }
    }
    set parts [list [heading "Kit comparison" = 1]]

    set text "The ogsparse cells are set here against the sg13g2_stdcell cells that do the same logic. A kit equivalent of two cells counts both areas, both leakages and both energies, and the slower of the two sets its delay."
    if {[llength $single]} {
        append text " Where the input edge of the worst arc switches only one of the two kit cells' outputs, as in [series $single], the kit figure still adds both cells' energies, so that energy ratio does not compare the same input edge."
    }
    foreach cell $stacks {
        append text " $cell is set against the kit gates that stand in for it in adder16, with path delays through gates in series."
    }
    append text " Every figure of the kit is given twice. The shipped figures come from the kit's own Liberty, and the like-for-like figures from the Liberty that the project's characteriser writes for the kit cells, with the same decks and extraction as the ogsparse cells. A ratio is the ogsparse figure over the kit figure, so a ratio below 1 favours ogsparse."
    lappend parts $text
    lappend parts "This document is written by the generator doc/kit_comparison.tcl from the run \"$run\"."

    # section numbers
    set number 2
    set numbers {}
    if {[llength $cells]} {
        foreach corner $corners {
            dict set numbers $corner [incr number]
        }
    }
    foreach cell $stacks {
        dict set numbers $cell [incr number]
    }

    # equivalents
    lappend parts [heading "1 Equivalents" =]
    lappend parts "The kit equivalent of each cell is listed in the following table."
    set rows [lmap cell $cells {list $cell [join [dict get $pairs $cell] " and "]}]
    foreach cell $stacks {
        lappend rows [list $cell "[series [dict keys [dict get $adders $cell gates]]] (section [dict get $numbers $cell])"]
    }
    lappend parts [list_table "30 70" {Cell {Kit equivalent}} $rows]

    # figures
    lappend parts [heading "2 Figures" =]
    lappend parts "Every timing figure is read at an input slew of $slew ns and a load of $load pF, with bilinear interpolation between the grid points, because the drive-2 cells have load indices of their own. A table whose indices do not span this point stops the comparison. The figures are defined in the following table."
    lappend parts [list_table "25 10 65" {Figure Unit Definition} [list \
        [list Area um2 "Cell area from the Liberty"] \
        [list {Worst delay} ns "Largest cell_rise or cell_fall over every timing group of the cell, with or without a when condition"] \
        [list {Mean leakage} pW "cell_leakage_power, the mean over the input states"] \
        [list {Energy of the worst arc} fJ "rise_power plus fall_power of the internal_power group that matches the timing group of the worst delay, by related pin and condition"]]]

    # corners
    if {[llength $cells]} {
        foreach corner $corners {
            lappend parts [heading "[dict get $numbers $corner] Corner $corner" =]
            lappend parts "The figures at $corner are given in the following table."
            set rows {}
            foreach cell $cells {
                set entry [dict get $figures $corner $cell]
                foreach figure {area delay leakage energy} {
                    lappend rows [list $cell {*}[figure_row "[dict get $names $figure] ([dict get $units $figure])" $figure \
                        [dict get $entry ours $figure] [dict get $entry shipped $figure] [dict get $entry like $figure]]]
                }
            }
            lappend parts [list_table "14 22 12 14 10 16 12" \
                {Cell Figure ogsparse {Kit, shipped} Ratio {Kit, like for like} Ratio} $rows]
        }
    }

    # stand-ins in series
    foreach cell $stacks {
        set gates [dict get $adders $cell gates]
        set paths [dict get $adders $cell paths]
        set outputs [dict keys $paths]
        lappend parts [heading "[dict get $numbers $cell] $cell and its stand-in" =]
        lappend parts "In adder16, $cell takes the place of the kit gates in the following table, which are joined by the nets named there."
        set rows {}
        dict for {gate pins} $gates {
            set inputs [lmap {pin net} [lrange $pins 0 end-2] {format "%s = %s" $pin $net}]
            lappend rows [list $gate [join $inputs ", "] "[lindex $pins end-1] = [lindex $pins end]"]
        }
        lappend parts [list_table "30 45 25" {Gate {Inputs (pin = net)} {Output (pin = net)}} $rows]
        lappend parts "Two gates lie in series on the way to each output of the stand-in, so taking the slower gate, as for the other equivalents, would understate its delay. The delay of the stand-in to an output is the worst over the paths in the following table instead."
        set rows {}
        dict for {output outputPaths} $paths {
            foreach path $outputPaths {
                lappend rows [list $output [path_text $path]]
            }
        }
        lappend parts [list_table "20 80" {Output Path} $rows]
        lappend parts "A path delay is the sum of its stage delays. The first stage takes the input slew of $slew ns on any of its inputs. Each later stage takes the output transition of the stage before it, and only its arcs from the pin that the path enters are read. Each stage is loaded by the capacitance of the pin that the path enters next, from the same Liberty, and the last stage by $load pF, with no wire load. At each stage the worse of cell_rise and cell_fall over its timing groups sets the delay, and the larger of rise_transition and fall_transition is passed on, even where they come from different arcs. Edges are not followed through the path, so a path delay can exceed the delay of any one edge through the gates. The area and mean leakage of the stand-in are the sums over its gates, and the ogsparse delay to an output is the worst arc of $cell into that output."
        lappend parts "The figures of $cell are given in the following table."
        set rows {}
        foreach corner $corners {
            set entry [dict get $figures $corner $cell]
            foreach figure {area leakage} {
                lappend rows [list $corner {*}[figure_row "[dict get $names $figure] ([dict get $units $figure])" $figure \
                    [dict get $entry ours $figure] [dict get $entry shipped $figure] [dict get $entry like $figure]]]
            }
            foreach output $outputs {
                lappend rows [list $corner {*}[figure_row "Worst delay to $output (ns)" delay \
                    [dict get $entry ours outputs $output delay] [dict get $entry shipped outputs $output delay] \
                    [dict get $entry like outputs $output delay]]]
            }
        }
        lappend parts [list_table "14 22 12 14 10 16 12" \
            {Corner Figure ogsparse {Kit, shipped} Ratio {Kit, like for like} Ratio} $rows]
        lappend parts "The arc of $cell, and the stages of the stand-in's path, that set each delay are listed in the following table."
        set rows {}
        foreach corner $corners {
            set entry [dict get $figures $corner $cell]
            foreach output $outputs {
                lappend rows [list $corner $output [dict get $entry ours outputs $output arc] \
                    [dict get $entry shipped outputs $output arc] [dict get $entry like outputs $output arc]]
            }
        }
        lappend parts [list_table "14 8 20 29 29" {Corner Output ogsparse {Kit, shipped} {Kit, like for like}} $rows]
    }

    # worst arcs
    if {[llength $cells]} {
        lappend parts [heading "[incr number] Worst arcs" =]
        lappend parts "The arc that sets each worst delay, and whose energy is given, is listed in the following table."
        set rows {}
        foreach corner $corners {
            foreach cell $cells {
                set entry [dict get $figures $corner $cell]
                lappend rows [list $corner $cell [dict get $entry ours arc] \
                    [dict get $entry shipped arc] [dict get $entry like arc]]
            }
        }
        lappend parts [list_table "16 12 24 24 24" {Corner Cell ogsparse {Kit, shipped} {Kit, like for like}} $rows]
    }

    # sources
    lappend parts [heading "[incr number] Sources" =]
    lappend parts "The figures were read from the Liberty files in the following table."
    set rows {}
    foreach corner $corners {
        foreach {label key} {ogsparse ours {Kit, shipped} shipped {Kit, like for like} like} {
            lappend rows [list $corner $label ``[dict get $sources $corner $key]``]
        }
    }
    lappend parts [list_table "20 20 60" {Corner Library File} $rows]
    return "[join $parts \n\n]\n"
}
