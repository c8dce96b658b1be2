#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# core_path.tcl : core path delay of adder16, checked by Liberty sum
# ------------------------------------------------------------------------------
# Usage: tclsh blocks/adder16/core_path.tcl ?-netlist F? ?-spef F? ?-sdc F? ?-out F? ...

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib ogsparse.tcl]
source [file join $root lib compare.tcl]

# ---- settings ------------------------------------------------------------------

set routed [file join $root build orfs results ihp-sg13g2 adder16 base]
set kitLiberty ""
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set kitLiberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_CORNER.lib]
}

# CORNER in a path is replaced by each corner's name. -report reads a saved
# OpenSTA output instead of running OpenSTA.
set defaults [dict create \
    -netlist [file join $routed 6_final.v] \
    -spef    [file join $routed 6_final.spef] \
    -sdc     [file join $routed 6_final.sdc] \
    -top     adder16 \
    -out     [file join $root build adder16 core_path.txt] \
    -liberty [list $kitLiberty [file join $root build views lib ogsparse_CORNER.lib]] \
    -kitref  [file join $root build kitref lib kitref_CORNER.lib] \
    -corners {typ_1p20V_25C slow_1p08V_125C} \
    -limit   20000 \
    -report  ""]

# The timer loads each cell with its net's effective capacitance, and the sum
# with the total, so the sum may run a few percent high on long nets.
set sumTolerance  0.05
set cellTolerance 0.10

set libraries    {}
set fo4Cell      sg13g2_inv_1
set fo4Fanout    4
set settleSteps  100
set settleChange 1e-9

# ---- netlist -------------------------------------------------------------------

# Instances of the top module, each with its cell. Escaped names lose their
# backslash, as the timer prints them.
proc netlist_cells {path top} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set text [::ogsp::read_file $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set pattern "(?:^|\\n)\\s*module\\s+[regsub -all {\W} $top {\\&}]\\M(.*?)\\mendmodule\\M"
    if {![regexp $pattern $text -> body]} {
        error "$path has no module $top"
    }
    set keywords {module input output inout wire reg assign supply0 supply1 tri}
    set cells {}
    foreach statement [split $body ";"] {
        if {[regexp {^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(} $statement -> cell instance]
                && $cell ni $keywords} {
            dict set cells [string trimleft $instance \\] [string trimleft $cell \\]
        }
    }
    if {![dict size $cells]} {
        error "module $top in $path has no instance"
    }
    return $cells
}

# ---- OpenSTA -------------------------------------------------------------------

proc run_sta {corner libertyFiles options} {
    global root
    set script [file join $root blocks adder16 core_path_sta.tcl]
    ::ogsp::require_tools sta
    set settings [dict create \
        CORE_PATH_LIBERTY $libertyFiles \
        CORE_PATH_NETLIST [dict get $options -netlist] \
        CORE_PATH_TOP     [dict get $options -top] \
        CORE_PATH_SDC     [dict get $options -sdc] \
        CORE_PATH_SPEF    [dict get $options -spef] \
        CORE_PATH_LIMIT   [dict get $options -limit]]
    set command [list env]
    dict for {name value} $settings {
        lappend command $name=$value
    }
    set status [catch {exec {*}$command sta -no_init -exit $script 2>@1} output]
    if {$status} {
        if {[regexp -line {^core_path_error: (.*)$} $output -> message]} {
            error "OpenSTA at $corner: $message"
        }
        set lines [split [string trim $output] \n]
        error "OpenSTA failed at $corner: [lindex $lines end]"
    }
    return $output
}

# ---- report --------------------------------------------------------------------

# Lines of the report that carry no pin, as the timer words them
set labels {
    {clock \S+ \((rise|fall) edge\)}
    {clock network delay \((ideal|propagated)\)}
    {clock reconvergence pessimism}
    {clock uncertainty}
    {time given to startpoint}
    {time borrowed from endpoint}
    {input external delay}
    {output external delay}
    {library setup time}
    {data arrival time}
    {data required time}
    {slack \((MET|VIOLATED)\)}
}
set borrowLabels {
    {\S+ pulse width}
    {\S+ nominal pulse width}
    {clock latency difference}
    {library setup time}
    {CRPR difference}
    {user max time borrow}
    {max time borrow}
    {actual time borrow}
    {open edge uncertainty}
    {open edge CRPR}
    {time given to startpoint}
}

# The pin rows of the data arrival, each a dict of the row's fields, with the
# path's start and end and the timer's own difference
proc parse_report {output corner} {
    global labels borrowLabels
    set lines [split $output \n]
    set begin [lsearch -exact $lines core_path_report_begin]
    set finish [lsearch -exact $lines core_path_report_end]
    if {$begin < 0 || $finish < $begin} {
        error "OpenSTA output at $corner holds no core path report"
    }
    foreach line [lrange $lines 0 $begin] {
        if {[regexp {^(Warning|Error)} $line]} {
            error "OpenSTA at $corner: [string trim $line]"
        }
    }
    foreach key {paths start end delay} {
        if {![regexp -line "^core_path_$key (\\S+)\$" $output -> value]} {
            error "OpenSTA output at $corner has no core_path_$key line"
        }
        dict set path $key $value
    }
    foreach {unit expected} {time 1ns capacitance 1pF} {
        if {![regexp -line "^\\s*$unit\\s+(\\S+)\\s*\$" $output -> value] || $value ne $expected} {
            error "OpenSTA at $corner does not report $unit in $expected"
        }
    }
    if {![string is double -strict [dict get $path delay]]} {
        error "OpenSTA output at $corner has a garbled core_path_delay"
    }

    set number {-?\d+\.\d+}
    set rows {}
    set arrival 0
    foreach line [lrange $lines [expr {$begin + 1}] [expr {$finish - 1}]] {
        set text [string trim $line]
        set where "report line '$text' at $corner"
        if {$text eq "" || [regexp {^-+$} $text] || $text eq "Time Borrowing Information"
                || [regexp {^(Startpoint|Endpoint|Path Group|Path Type): \S} $text]} {
            continue
        }
        if {[regexp {^Cap\s+Slew\s+Delay\s+Time\s+Description$} $text]} {
            if {$arrival == 0} {
                set arrival 1
            }
            continue
        }
        if {[regexp "^((?:$number\\s+){1,4})(\\^|v)\\s+(\\S+)\\s+\\((\\S+)\\)\$" $text -> numbers edge name cell]} {
            if {$arrival == 0} {
                error "$where comes before the column header"
            }
            if {$arrival == 1} {
                set values [regexp -all -inline -- $number $numbers]
                if {[llength $values] ni {3 4}} {
                    error "$where has [llength $values] numbers, not 3 or 4"
                }
                set slash [string last / $name]
                if {$slash < 1} {
                    error "$where names no instance pin"
                }
                set row [dict create edge [expr {$edge eq "^" ? "rise" : "fall"}] \
                    instance [regsub -all {\\(.)} [string range $name 0 [expr {$slash - 1}]] {\1}] \
                    pin [string range $name [expr {$slash + 1}] end] name $name cell $cell \
                    output [expr {[llength $values] == 4}]]
                if {[llength $values] == 4} {
                    set values [lassign $values cap]
                    dict set row cap $cap
                }
                lassign $values slew delay time
                dict set row slew $slew
                dict set row delay $delay
                dict set row time $time
                lappend rows $row
            }
            continue
        }
        set matched 0
        foreach label $labels {
            if {[regexp "^(?:$number\\s+){1,4}$label\$" $text]} {
                set matched 1
            }
        }
        foreach label $borrowLabels {
            if {[regexp "^$label\\s+$number\$" $text]} {
                set matched 1
            }
        }
        if {!$matched} {
            error "$where is not understood"
        }
        if {[regexp {data arrival time$} $text] && $arrival == 1} {
            set arrival 2
        }
    }
    if {$arrival < 2} {
        error "the core path report at $corner has no data arrival time"
    }
    dict set path rows $rows
    return $path
}

# The rows from the start pin's net to the end pin, checked for order, edges
# and arrival sums, as a list of cells with their input and output rows
proc path_stages {path netlistCells corner} {
    set rows [dict get $path rows]
    set names [lmap row $rows {dict get $row name}]
    set startName [regsub -all {\\(.)} [dict get $path start] {\1}]
    set endName [regsub -all {\\(.)} [dict get $path end] {\1}]
    set startIndex [lsearch -exact $names $startName]
    if {$startIndex < 0} {
        error "the core path report at $corner does not list its start $startName"
    }
    if {[lindex $names end] ne $endName} {
        error "the core path report at $corner does not end at $endName"
    }
    set rows [lrange $rows $startIndex end]

    foreach row $rows {
        set instance [dict get $row instance]
        if {![dict exists $netlistCells $instance]} {
            error "instance $instance of the report at $corner is not in the netlist"
        }
        set cell [dict get $netlistCells $instance]
        if {$cell ne [dict get $row cell]} {
            error "instance $instance is $cell in the netlist and [dict get $row cell] in the report at $corner"
        }
    }

    # Each arrival is the one before plus its delay, to within two steps of
    # the last printed digit
    set previous [lindex $rows 0]
    if {![dict get $previous output]} {
        error "the start $startName at $corner is not an output pin"
    }
    set digits [string length [lindex [split [dict get $previous time] .] 1]]
    set rounding [expr {2 * 10.0 ** -$digits}]
    foreach row [lrange $rows 1 end] {
        set expected [expr {[dict get $previous time] + [dict get $row delay]}]
        if {abs([dict get $row time] - $expected) > $rounding} {
            error "the arrival at [dict get $row name] at $corner is not the one before plus its delay"
        }
        set previous $row
    }

    set stages {}
    set index 1
    set count [llength $rows]
    while {$index < $count} {
        set input [lindex $rows $index]
        set driver [lindex $rows [expr {$index - 1}]]
        if {[dict get $input output]} {
            error "the report at $corner gives two output pins in a row at [dict get $input name]"
        }
        if {[dict get $input edge] ne [dict get $driver edge]} {
            error "the net from [dict get $driver name] to [dict get $input name] at $corner changes edge"
        }
        if {$index == $count - 1} {
            break
        }
        set output [lindex $rows [expr {$index + 1}]]
        if {![dict get $output output] || [dict get $output instance] ne [dict get $input instance]} {
            error "[dict get $input name] at $corner is not followed by an output of its own instance"
        }
        lappend stages [list $input $output]
        incr index 2
    }
    return [list [lindex $rows 0] $stages [lindex $rows end] $rounding]
}

# ---- Liberty -------------------------------------------------------------------

proc open_libraries {paths} {
    global libraries
    set opened {}
    foreach path $paths {
        if {![dict exists $libraries $path]} {
            dict set libraries $path [::ogsp::compare::open_library $path]
        }
        lappend opened [dict get $libraries $path]
    }
    return $opened
}

proc liberty_cell {opened name corner} {
    foreach library $opened {
        if {![catch {::ogsp::libread::cell $library $name} cell]} {
            return [list $library $cell]
        }
    }
    error "cell $name is in no Liberty of $corner"
}

# The greatest delay of the arcs from the input pin to the output pin that
# give these edges, as the timer takes the worst of a cell's several arcs
proc liberty_delay {opened cellName input inputEdge output outputEdge slew load corner} {
    lassign [liberty_cell $opened $cellName $corner] library cell
    set owner "$cellName at $corner"
    if {[catch {::ogsp::libread::pin $cell $output} pin]} {
        error "$owner has no pin $output"
    }
    if {[catch {::ogsp::libread::pin $cell $input}]} {
        error "$owner has no pin $input"
    }
    set kind [expr {$outputEdge eq "rise" ? "cell_rise" : "cell_fall"}]
    set best ""
    foreach timing [::ogsp::libread::children $pin timing] {
        set related [expr {[dict exists $timing attributes related_pin] ? [dict get $timing attributes related_pin] : ""}]
        if {$input ni [split $related]} {
            continue
        }
        set type [expr {[dict exists $timing attributes timing_type] ? [dict get $timing attributes timing_type] : "combinational"}]
        if {$type ni {combinational combinational_rise combinational_fall}} {
            continue
        }
        if {![dict exists $timing attributes timing_sense]} {
            error "$owner arc $input to $output has no timing_sense"
        }
        set sense [dict get $timing attributes timing_sense]
        switch -- $sense {
            positive_unate { set fits [expr {$inputEdge eq $outputEdge}] }
            negative_unate { set fits [expr {$inputEdge ne $outputEdge}] }
            non_unate      { set fits 1 }
            default        { error "$owner arc $input to $output has timing_sense '$sense'" }
        }
        if {!$fits} {
            continue
        }
        foreach group [::ogsp::libread::children $timing $kind] {
            set delay [::ogsp::libread::lookup [::ogsp::libread::table $library $group] $slew $load]
            if {$best eq "" || $delay > $best} {
                set best $delay
            }
        }
    }
    if {$best eq ""} {
        error "$owner has no arc from $input $inputEdge to $output $outputEdge"
    }
    return $best
}

# ---- FO4 -----------------------------------------------------------------------

# The inverter drives four of its own input pins at the slews it makes itself,
# found by repeating the lookup until they settle
proc fo4_delay {path corner} {
    global fo4Cell fo4Fanout settleSteps settleChange
    set library [lindex [open_libraries [list $path]] 0]
    lassign [liberty_cell [list $library] $fo4Cell $corner] library cell
    set owner "$fo4Cell in $path"
    set input [::ogsp::libread::pin $cell A]
    set load [expr {$fo4Fanout * [::ogsp::libread::number $input capacitance $owner]}]
    set tables {}
    foreach arc [::ogsp::libread::arcs $library $cell] {
        if {[dict get $arc related_pin] eq "A" && [dict get $arc pin] eq "Y"} {
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                if {[dict exists $arc $kind]} {
                    dict set tables $kind [dict get $arc $kind]
                }
            }
        }
    }
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $tables $kind]} {
            error "$owner has no $kind from A to Y"
        }
    }

    set riseSlew [lindex [dict get $tables rise_transition index_1] 0]
    set fallSlew $riseSlew
    set settled 0
    for {set step 0} {$step < $settleSteps} {incr step} {
        set nextRise [::ogsp::libread::lookup [dict get $tables rise_transition] $fallSlew $load]
        set nextFall [::ogsp::libread::lookup [dict get $tables fall_transition] $nextRise $load]
        set change [expr {max(abs($nextRise - $riseSlew), abs($nextFall - $fallSlew))}]
        set riseSlew $nextRise
        set fallSlew $nextFall
        if {$change < $settleChange} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error "the slews of $owner at fanout $fo4Fanout do not settle in $settleSteps steps"
    }
    set rise [::ogsp::libread::lookup [dict get $tables cell_rise] $fallSlew $load]
    set fall [::ogsp::libread::lookup [dict get $tables cell_fall] $riseSlew $load]
    return [dict create delay [expr {($rise + $fall) / 2}] rise $rise fall $fall \
        load $load riseSlew $riseSlew fallSlew $fallSlew]
}

# ---- one corner ----------------------------------------------------------------

proc corner_figures {corner options netlistCells} {
    set libertyFiles [lmap path [dict get $options -liberty] {string map [list CORNER $corner] $path}]
    set opened [open_libraries $libertyFiles]
    if {[dict get $options -report] ne ""} {
        set saved [string map [list CORNER $corner] [dict get $options -report]]
        if {![file readable $saved]} {
            error "cannot read report $saved"
        }
        set output [::ogsp::read_file $saved]
    } else {
        set output [run_sta $corner $libertyFiles $options]
    }
    set path [parse_report $output $corner]
    lassign [path_stages $path $netlistCells $corner] start stages end rounding

    set core [expr {[dict get $end time] - [dict get $start time]}]
    if {abs($core - [dict get $path delay]) > $rounding} {
        error "the core path report at $corner gives [format %.4f $core] ns, not OpenSTA's [dict get $path delay] ns"
    }
    set cells {}
    set staSum 0
    set libertySum 0
    set wire [dict get $end delay]
    foreach stage $stages {
        lassign $stage input output
        set wire [expr {$wire + [dict get $input delay]}]
        set delay [liberty_delay $opened [dict get $output cell] \
            [dict get $input pin] [dict get $input edge] \
            [dict get $output pin] [dict get $output edge] \
            [dict get $input slew] [dict get $output cap] $corner]
        set staSum [expr {$staSum + [dict get $output delay]}]
        set libertySum [expr {$libertySum + $delay}]
        lappend cells [dict create instance [dict get $input instance] cell [dict get $output cell] \
            arc "[dict get $input pin] [dict get $input edge] > [dict get $output pin] [dict get $output edge]" \
            slew [dict get $input slew] load [dict get $output cap] sta [dict get $output delay] liberty $delay]
    }
    if {![llength $cells]} {
        error "the core path at $corner holds no cell"
    }
    if {$staSum <= 0} {
        error "OpenSTA's cell delays on the core path at $corner sum to $staSum ns"
    }
    set fo4Path [string map [list CORNER $corner] [dict get $options -kitref]]
    return [dict create corner $corner start [dict get $start name] end [dict get $end name] \
        paths [dict get $path paths] core $core staSum $staSum libertySum $libertySum \
        wire $wire cells $cells fo4 [fo4_delay $fo4Path $corner]]
}

# ---- judgement -----------------------------------------------------------------

proc judge {figures} {
    global sumTolerance cellTolerance
    set corner [dict get $figures corner]
    set ratio [expr {[dict get $figures libertySum] / [dict get $figures staSum]}]
    if {abs($ratio - 1) > $sumTolerance} {
        return [format "%s: the Liberty sum %.1f ps is %.4f times OpenSTA's cell sum %.1f ps, outside %g %%" \
            $corner [expr {[dict get $figures libertySum] * 1e3}] $ratio \
            [expr {[dict get $figures staSum] * 1e3}] [expr {$sumTolerance * 100}]]
    }
    foreach cell [dict get $figures cells] {
        set sta [dict get $cell sta]
        set cellRatio [expr {$sta > 0 ? [dict get $cell liberty] / $sta : Inf}]
        if {abs($cellRatio - 1) > $cellTolerance} {
            return [format "%s: %s (%s) gives %.1f ps in Liberty and %.1f ps in OpenSTA, outside %g %%" \
                $corner [dict get $cell instance] [dict get $cell cell] \
                [expr {[dict get $cell liberty] * 1e3}] [expr {$sta * 1e3}] [expr {$cellTolerance * 100}]]
        }
    }
    return ""
}

# ---- text ----------------------------------------------------------------------

proc shown {path} {
    global root
    if {$path eq ""} {
        return none
    }
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $full
}

proc commit {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        return unknown
    }
    return $hash
}

proc document {options results arguments} {
    global sumTolerance cellTolerance
    set picoseconds {value {format %.1f [expr {$value * 1e3}]}}
    set text "[dict get $options -top] core path delay\n\n"
    append text [format "%-10s %s\n" netlist [shown [dict get $options -netlist]]]
    if {[dict get $options -report] eq ""} {
        append text [format "%-10s %s\n" spef [shown [dict get $options -spef]]]
        append text [format "%-10s %s\n" sdc [shown [dict get $options -sdc]]]
    } else {
        append text [format "%-10s %s\n" report [shown [dict get $options -report]]]
    }
    append text [format "%-10s %s\n" command [string trim "tclsh blocks/adder16/core_path.tcl $arguments"]]
    append text [format "%-10s %s\n" commit [commit]]
    append text "\nThe core path runs from a positive latch's Q to an output latch's D, so\n"
    append text "no latch arc enters it. The Liberty sum looks up each cell's arc at the\n"
    append text "input slew and total load that OpenSTA reports. It passes within\n"
    append text [format "%g %% of OpenSTA's cell delay sum, and within %g %% on every cell.\n" \
        [expr {$sumTolerance * 100}] [expr {$cellTolerance * 100}]]
    append text "FO4 is the mean rise and fall delay of $::fo4Cell driving four of its\n"
    append text "own input pins, in the kit reference Liberty.\n"

    set number 0
    foreach figures $results {
        incr number
        set fo4 [dict get $figures fo4]
        set core [dict get $figures core]
        append text "\n$number [dict get $figures corner]\n\n"
        foreach {label value} [list \
                start              [dict get $figures start] \
                end                [dict get $figures end] \
                "paths searched"   [dict get $figures paths] \
                cells              [llength [dict get $figures cells]] \
                "core path delay"  "[apply $picoseconds $core] ps" \
                "OpenSTA cell sum" "[apply $picoseconds [dict get $figures staSum]] ps" \
                "Liberty sum"      "[apply $picoseconds [dict get $figures libertySum]] ps" \
                "Liberty/OpenSTA"  [format %.4f [expr {[dict get $figures libertySum] / [dict get $figures staSum]}]] \
                "wire share"       [format "%.1f %%" [expr {[dict get $figures wire] / $core * 100}]] \
                "FO4 delay"        "[apply $picoseconds [dict get $fo4 delay]] ps (rise [apply $picoseconds [dict get $fo4 rise]], fall [apply $picoseconds [dict get $fo4 fall]], load [format %.2f [expr {[dict get $fo4 load] * 1e3}]] fF)" \
                "core path in FO4" [format %.2f [expr {$core / [dict get $fo4 delay]}]]] {
            append text [format "%-18s %s\n" $label $value]
        }
        append text "\n"
        append text [format "%-22s %-16s %-24s %9s %9s %9s %9s\n" \
            instance cell arc "slew ps" "load fF" "STA ps" "Lib ps"]
        foreach cell [dict get $figures cells] {
            append text [format "%-22s %-16s %-24s %9.1f %9.2f %9.1f %9.1f\n" \
                [dict get $cell instance] [dict get $cell cell] [dict get $cell arc] \
                [expr {[dict get $cell slew] * 1e3}] [expr {[dict get $cell load] * 1e3}] \
                [expr {[dict get $cell sta] * 1e3}] [expr {[dict get $cell liberty] * 1e3}]]
        }
    }
    return $text
}

# ---- main ----------------------------------------------------------------------

proc main {arguments} {
    global defaults
    set options [::ogsp::parse_options $arguments $defaults]
    if {[string match *CORNER* [dict get $options -liberty]] == 0 && [llength [dict get $options -corners]] > 1} {
        error "-liberty names no CORNER, so every corner would read the same files"
    }
    if {[lsearch -exact [dict get $options -liberty] ""] >= 0} {
        error "PDK_ROOT is not set, so -liberty must be given"
    }
    if {![llength [dict get $options -corners]]} {
        error "-corners names no corner"
    }
    set limit [dict get $options -limit]
    if {![string is integer -strict $limit] || $limit < 1} {
        error "-limit must be a whole number above zero, not '$limit'"
    }
    if {[dict get $options -report] eq ""} {
        foreach option {-sdc -spef} {
            set path [dict get $options $option]
            if {$path ne "" && ![file readable $path]} {
                error "cannot read $option $path"
            }
        }
    }
    set netlistCells [netlist_cells [dict get $options -netlist] [dict get $options -top]]

    set results {}
    foreach corner [dict get $options -corners] {
        lappend results [corner_figures $corner $options $netlistCells]
    }
    set text [document $options $results $arguments]
    foreach figures $results {
        set verdict [judge $figures]
        if {$verdict ne ""} {
            error $verdict
        }
    }
    ::ogsp::write_file [dict get $options -out] $text
    puts -nonewline $text
}

# The procedures serve the FO4 bench too, which sources this file.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "core_path: [regsub -all {\s+} [string trim $message] { }]"
        exit 1
    }
}
