# ------------------------------------------------------------------------------
# core_path.test : adder16 core path search, Liberty sum and FO4
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
set cases   [file join $testRoot tests cases]
set program [file join $testRoot blocks adder16 core_path.tcl]
set kitLiberty ""
if {[info exists env(PDK_ROOT)]} {
    set kitLiberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_CORNER.lib]
}

# Runs core_path.tcl in a folder of its own. Gives the exit code, the lines on
# stderr, the text on stdout and whether the output file was written.
proc core_path {args} {
    global program cases
    set folder [file join [tcltest::temporaryDirectory] core_path[clock microseconds]]
    file mkdir $folder
    set out [file join $folder core_path.txt]
    set defaults [list -top core_path_cells -corners typ_1p20V_25C -out $out \
        -netlist [file join $cases core_path_cells.v] \
        -liberty [file join $cases core_path_cells.lib] \
        -kitref [file join $cases core_path_cells.lib]]
    set options [dict merge $defaults $args]
    set errors [file join $folder stderr]
    set status [catch {exec [info nameofexecutable] $program {*}$options 2>$errors} output details]
    set code 0
    if {$status} {
        set code 1
        set error [dict get $details -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
        }
    }
    set channel [open $errors r]
    set stderr [string trimright [read $channel] \n]
    close $channel
    set written [file exists $out]
    file delete -force $folder
    return [dict create code $code stderr [expr {$stderr eq "" ? {} : [split $stderr \n]}] \
        stdout $output written $written]
}

proc saved {name} {
    global cases
    return [list -report [file join $cases $name]]
}

# Exit code, number of error lines and whether a file was written, then the
# error line
proc failure {result} {
    list [dict get $result code] [llength [dict get $result stderr]] [dict get $result written] \
        [lindex [dict get $result stderr] 0]
}

proc figure {result label} {
    if {![regexp -line "^$label\\s+(.*)\$" [dict get $result stdout] -> value]} {
        return "no $label"
    }
    return $value
}

# The right report with each cell's OpenSTA delay scaled, and the arrivals
# and the path delay that follow from it
proc scaled_report {scales} {
    global cases
    set lines [split [::tcltest::viewFile [file join $cases core_path_right.rpt]] \n]
    set time ""
    set start ""
    set result {}
    foreach line $lines {
        if {[regexp {^\s*((?:-?\d+\.\d+\s+){3,4})([\^v] (\S+) .*)$} $line -> numbers tail name]} {
            set values [regexp -all -inline {\S+} $numbers]
            set cap [expr {[llength $values] == 4 ? [lindex $values 0] : ""}]
            lassign [lrange $values end-2 end] slew delay old
            set instance [lindex [split $name /] 0]
            if {$name eq "lp0/Q"} {
                set time $old
                set start $old
            } elseif {$time ne ""} {
                if {$cap ne "" && [dict exists $scales $instance]} {
                    set delay [format %.6f [expr {$delay * [dict get $scales $instance]}]]
                }
                set time [format %.6f [expr {$time + $delay}]]
                set line [format "%11s %11s %11s %11s %s" $cap $slew $delay $time $tail]
            }
        } elseif {[regexp {^\s+\S+   data arrival time$} $line] && $time ne ""} {
            set line [format "%11s %11s %11s %11s   data arrival time" "" "" "" $time]
            set arrival $time
            set time ""
        }
        lappend result $line
    }
    set text [join $result \n]
    regsub -line {^core_path_delay .*$} $text [format "core_path_delay %.6f" [expr {$arrival - $start}]] text
    set path [file join [tcltest::temporaryDirectory] scaled[clock microseconds].rpt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc scaled {scales} {
    set report [scaled_report $scales]
    set result [core_path -report $report]
    file delete $report
    return $result
}

# ---- Liberty sum ---------------------------------------------------------------

# u1: (0.10 + 0.20) / 2 and (0.14 + 0.30) / 2 averaged, 185 ps
# u2: fall rows of 50 and 70 ps, a quarter of the way, 55 ps
# u3: the greater of the positive and non-unate arcs, 70 ps
test sum-right "the Liberty sum of the right path is 185 + 55 + 70 ps" -body {
    set result [core_path {*}[saved core_path_right.rpt]]
    list [dict get $result code] [dict get $result written] [figure $result "Liberty sum"] \
        [figure $result "OpenSTA cell sum"] [figure $result "core path delay"] \
        [figure $result "wire share"] [figure $result cells]
} -result {0 1 {310.0 ps} {310.0 ps} {313.0 ps} {1.0 %} 3}

test sum-ends "the path runs from the start Q to the end D" -body {
    set result [core_path {*}[saved core_path_right.rpt]]
    list [figure $result start] [figure $result end]
} -result {lp0/Q lo0/D}

# Slews settle at 60 and 40 ps on a load of 8 fF, so rise is 35 ps and fall
# 30 ps, and the core path of 313 ps is 9.63 FO4
test fo4-settled "FO4 is the mean of the settled rise and fall" -body {
    set result [core_path {*}[saved core_path_right.rpt]]
    list [lindex [figure $result "FO4 delay"] 0] [figure $result "core path in FO4"]
} -result {32.5 9.63}

test fo4-unsettled "slews that never settle stop the run" -body {
    failure [core_path {*}[saved core_path_right.rpt] -kitref [file join $cases core_path_unsettled.lib]]
} -match glob -result {1 1 0 {core_path: the slews of sg13g2_inv_1 in *core_path_unsettled.lib at fanout 4 do not settle in 100 steps}}

# The xor's arcs on A come least first and the xnor's greatest first.
proc arc_delay {cell input inputEdge output outputEdge} {
    global testRoot cases
    set child [interp create]
    $child eval [list source [file join $testRoot blocks adder16 core_path.tcl]]
    set status [catch {
        set opened [$child eval [list open_libraries [list [file join $cases core_path_cells.lib]]]]
        $child eval [list liberty_delay $opened $cell $input $inputEdge $output $outputEdge 0.2 0.02 typ_1p20V_25C]
    } delay]
    interp delete $child
    if {$status} {
        error $delay
    }
    return [format %.3f $delay]
}

test arcs-least-first "the greatest arc is taken when it comes last" -body {
    list [arc_delay ogsp_test_xor2 A fall X fall] [arc_delay ogsp_test_xor2 A rise X fall]
} -result {0.070 0.090}

test arcs-greatest-first "the greatest arc is taken when it comes first" -body {
    list [arc_delay ogsp_test_xnor2 A rise Y fall] [arc_delay ogsp_test_xnor2 A rise Y rise]
} -result {0.090 0.070}

test arcs-none "an edge pair that no arc gives stops" -body {
    catch {arc_delay ogsp_test_buf A rise X fall} message
    set message
} -result {ogsp_test_buf at typ_1p20V_25C has no arc from A rise to X fall}

# ---- tolerance -----------------------------------------------------------------

test sum-swapped "a path with every edge turned over fails the comparison" -body {
    failure [core_path {*}[saved core_path_swapped.rpt]]
} -match glob -result {1 1 0 {core_path: typ_1p20V_25C: the Liberty sum 243.8 ps is 0.7863 times OpenSTA's cell sum 310.0 ps, outside 5 %}}

test sum-doubled "OpenSTA delays of twice the Liberty's fail" -body {
    lrange [failure [scaled {u1 2 u2 2 u3 2}]] 0 2
} -result {1 1 0}

test sum-high-inside "a Liberty sum 4.9 % high passes" -body {
    set result [scaled [dict create u1 [expr {1 / 1.049}] u2 [expr {1 / 1.049}] u3 [expr {1 / 1.049}]]]
    list [dict get $result code] [figure $result "Liberty/OpenSTA"]
} -result {0 1.0490}

test sum-high-past "a Liberty sum 5.1 % high fails" -body {
    failure [scaled [dict create u1 [expr {1 / 1.051}] u2 [expr {1 / 1.051}] u3 [expr {1 / 1.051}]]]
} -match glob -result {1 1 0 {*1.0510 times OpenSTA's cell sum*outside 5 %}}

test sum-low-inside "a Liberty sum 4.9 % low passes" -body {
    set result [scaled [dict create u1 [expr {1 / 0.951}] u2 [expr {1 / 0.951}] u3 [expr {1 / 0.951}]]]
    list [dict get $result code] [figure $result "Liberty/OpenSTA"]
} -result {0 0.9510}

test sum-low-past "a Liberty sum 5.1 % low fails" -body {
    failure [scaled [dict create u1 [expr {1 / 0.949}] u2 [expr {1 / 0.949}] u3 [expr {1 / 0.949}]]]
} -match glob -result {1 1 0 {*0.9490 times OpenSTA's cell sum*outside 5 %}}

# u1 alone is off, and u2 and u3 bring the sum back within 5 %
test cell-inside "one cell 9.9 % off passes" -body {
    set result [scaled [dict create u1 [expr {1 / 1.099}] u2 [expr {1 / 0.92}] u3 [expr {1 / 0.92}]]]
    dict get $result code
} -result 0

test cell-past "one cell 10.1 % off fails though the sum is close" -body {
    failure [scaled [dict create u1 [expr {1 / 1.101}] u2 [expr {1 / 0.92}] u3 [expr {1 / 0.92}]]]
} -result {1 1 0 {core_path: typ_1p20V_25C: u1 (ogsp_test_buf) gives 185.0 ps in Liberty and 168.0 ps in OpenSTA, outside 10 %}}

# The balanced path's turned-over edges give the same sum, 92.5 + 81.25 +
# 132.5 ps against 185 + 55 + 66.25 ps, so only the cells show them.
test balanced-right "the balanced path passes as it is" -body {
    set result [core_path {*}[saved core_path_balanced.rpt]]
    list [dict get $result code] [figure $result "Liberty sum"] [figure $result "Liberty/OpenSTA"]
} -result {0 {306.2 ps} 1.0000}

test balanced-swapped "edges turned over that keep the sum fail on the cells" -body {
    failure [core_path {*}[saved core_path_balanced_swapped.rpt]]
} -result {1 1 0 {core_path: typ_1p20V_25C: u1 (ogsp_test_buf) gives 92.5 ps in Liberty and 185.0 ps in OpenSTA, outside 10 %}}

# ---- bad input -----------------------------------------------------------------

test missing-instance "a report naming an instance not in the netlist stops" -body {
    failure [core_path {*}[saved core_path_missing_instance.rpt]]
} -result {1 1 0 {core_path: instance u7 of the report at typ_1p20V_25C is not in the netlist}}

test missing-cell "a cell missing from the Liberty stops" -body {
    failure [core_path {*}[saved core_path_missing_cell.rpt]]
} -result {1 1 0 {core_path: cell ogsp_test_nor2 is in no Liberty of typ_1p20V_25C}}

test garbled-liberty "a garbled Liberty stops" -body {
    lassign [failure [core_path {*}[saved core_path_right.rpt] -liberty [file join $cases core_path_garbled.lib]]] \
        code lines written line
    list $code $lines $written [string match "core_path: *core_path_garbled.lib: *" $line]
} -result {1 1 0 1}

test unparsed-line "a report line that is not understood stops" -body {
    failure [core_path {*}[saved core_path_unparsed.rpt]]
} -result {1 1 0 {core_path: report line '0.000000 0.400000 clock skew adjustment' at typ_1p20V_25C is not understood}}

test no-report "output without the path report stops" -body {
    failure [core_path -report [file join $cases core_path_cells.v]]
} -result {1 1 0 {core_path: OpenSTA output at typ_1p20V_25C holds no core path report}}

test missing-report "a missing saved report stops" -body {
    failure [core_path -report [file join $cases core_path_none.rpt]]
} -match glob -result {1 1 0 {core_path: cannot read report *core_path_none.rpt}}

test missing-netlist "a missing netlist stops" -body {
    failure [core_path {*}[saved core_path_right.rpt] -netlist [file join $cases core_path_none.v]]
} -match glob -result {1 1 0 {core_path: cannot read netlist *core_path_none.v}}

test wrong-top "a netlist without the top module stops" -body {
    failure [core_path {*}[saved core_path_right.rpt] -top core_path_none]
} -match glob -result {1 1 0 {core_path: *core_path_cells.v has no module core_path_none}}

test bad-option "an unknown option stops" -body {
    failure [core_path -depth 3]
} -result {1 1 0 {core_path: unknown option -depth (known: -netlist, -spef, -sdc, -top, -out, -liberty, -kitref, -corners, -limit, -report)}}

# ---- OpenSTA search ------------------------------------------------------------

# The order cases hold a path of four inverters and one of two, from lp0 to
# lo0 in order_a and from lp1 to lo1 in order_b.
proc search {netlist args} {
    global cases kitLiberty
    set result [core_path -netlist [file join $cases $netlist] -top core_path_order \
        -liberty $kitLiberty -sdc [file join $cases core_path_order.sdc] -spef "" {*}$args]
    list [dict get $result code] [figure $result start] [figure $result end] [figure $result cells] \
        [lindex [dict get $result stderr] 0]
}

test search-first "the longer path is found when its latches come first" -body {
    search core_path_order_a.v
} -result {0 lp0/Q lo0/D 4 {}}

test search-second "the longer path is found when its latches come second" -body {
    search core_path_order_b.v
} -result {0 lp1/Q lo1/D 4 {}}

test search-corners "both corners are searched" -body {
    set result [core_path -netlist [file join $cases core_path_order_a.v] -top core_path_order \
        -liberty $kitLiberty -sdc [file join $cases core_path_order.sdc] -spef "" \
        -corners {typ_1p20V_25C slow_1p08V_125C}]
    list [dict get $result code] [regexp -all -line {^\d typ_1p20V_25C$|^\d slow_1p08V_125C$} [dict get $result stdout]]
} -result {0 2}

# B arrives late, so the short path from lp1 has the worst slack, and the
# first test holds that premise.
test slack-premise "the short path has the worst slack under core_path_slack.sdc" -body {
    set script [makeFile [join [list \
        "read_liberty [string map {CORNER typ_1p20V_25C} $kitLiberty]" \
        "read_verilog [file join $cases core_path_order_a.v]" \
        "link_design core_path_order" \
        "read_sdc [file join $cases core_path_slack.sdc]" \
        "report_checks -through \[get_pins {lp0/Q lp1/Q}\] -to \[get_pins {lo0/D lo1/D}\]"] \n] slack.tcl]
    set output [lindex [run_command sta -no_init -exit $script] 1]
    removeFile slack.tcl
    regexp -line {^Startpoint: (\S+)} $output -> start
    set start
} -result lp1

test slack-greatest "the greatest difference is chosen, not the worst slack" -body {
    search core_path_order_a.v -sdc [file join $cases core_path_slack.sdc]
} -result {0 lp0/Q lo0/D 4 {}}

test limit-reached "a search that reaches its path limit stops" -body {
    search core_path_order_a.v -limit 4
} -result {1 {no start} {no end} {no cells} {core_path: OpenSTA at typ_1p20V_25C: the search through lp0/Q reached its limit of 4 paths}}

test limit-above "a limit one above the paths of a start passes" -body {
    lindex [search core_path_order_a.v -limit 5] 0
} -result 0

test unknown-cell "a cell that no Liberty holds stops OpenSTA" -body {
    search core_path_unknown_cell.v
} -result {1 {no start} {no end} {no cells} {core_path: OpenSTA at typ_1p20V_25C: instance a3i has cell nokit_inv_1, which no Liberty holds}}

test missing-sdc "a missing SDC stops" -body {
    search core_path_order_a.v -sdc [file join $cases core_path_none.sdc]
} -match glob -result {1 {no start} {no end} {no cells} {core_path: cannot read -sdc *core_path_none.sdc}}

# ---- FO4 bench -----------------------------------------------------------------

# The bench reads the kit's extracted sg13g2_inv_1 and the kit reference
# Liberty from the build folder.
set bench [file join $testRoot benches fo4_inv.tcl]

test fo4-bench "the ngspice FO4 chain is within 10 % of the Liberty FO4" -body {
    lassign [run_command [info nameofexecutable] $bench] code output
    set ratios {}
    foreach label {"kit reference Liberty" "shipped Liberty"} {
        if {[regexp -line "^$label\\s.*\\s(\\S+)\$" $output -> ratio]} {
            lappend ratios [expr {abs($ratio - 1) <= 0.10}]
        }
    }
    list $code $ratios
} -result {0 {1 1}}

test fo4-bench-netlist "a missing netlist stops the bench" -body {
    run_command [info nameofexecutable] $bench -netlist [file join $cases core_path_none.spice]
} -match glob -result {1 {fo4_inv: cannot read *core_path_none.spice}}

cleanupTests
