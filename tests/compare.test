# ------------------------------------------------------------------------------
# compare.test : kit comparison figures, generator and benches
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testRoot lib compare.tcl]
set cases [file join $testRoot tests cases]
set generator [file join $testRoot doc kit_comparison.tcl]
set slew 0.3294
set load 0.0648

proc case_library {name} {
    global cases
    return [::ogsp::compare::open_library [file join $cases $name]]
}

proc figures_of {file cell} {
    global slew load
    return [::ogsp::compare::cell_figures [case_library $file] $cell $slew $load]
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Runs the generator on the case libraries, with the output file holding old
# text first. Gives the exit code, the lines on stderr, the lines on stdout,
# whether the old text survived, and any part file left behind.
proc generate {args} {
    global generator cases
    set folder [file join [tcltest::temporaryDirectory] generate[clock microseconds]]
    file mkdir $folder
    set out [file join $folder kit_comparison.rst]
    set channel [open $out w]
    puts -nonewline $channel "old text"
    close $channel
    set defaults [list -run "case run" -out $out -cells {ogsp_pg_1 ogsp_cm2_1} \
        -ogsp [file join $cases compare_ours.lib] \
        -shipped [file join $cases compare_kit.lib] \
        -kitref [file join $cases compare_kit.lib]]
    set options [dict merge $defaults $args]
    set errors [file join $folder stderr]
    set status [catch {exec [info nameofexecutable] $generator {*}$options 2>$errors} output details]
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
    set channel [open $out r]
    set text [read $channel]
    close $channel
    set parts [llength [glob -nocomplain -directory $folder *.part]]
    file delete -force $folder
    return [dict create code $code stderr [split $stderr \n] stdout $output \
        kept [expr {$text eq "old text"}] text $text parts $parts]
}

proc failure {result} {
    list [dict get $result code] [llength [dict get $result stderr]] \
        [dict get $result kept] [dict get $result parts]
}

# Rows of the list-tables of a document, each as a list of its items
proc table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> item]} {
            lappend rows [list $item]
        } elseif {[regexp {^     - (.*)$} $line -> item]} {
            lset rows end [concat [lindex $rows end] [list $item]]
        }
    }
    return $rows
}

proc find_row {rows args} {
    foreach row $rows {
        if {[lrange $row 0 [llength $args]-1] eq $args} {
            return $row
        }
    }
    return ""
}

# ---- reading -------------------------------------------------------------------

# Rows 0.1 and 0.5 ns and columns 0.04 and 0.08 pF hold 0.2, 0.3 and 0.4, 0.7.
# Shares are 0.2294 / 0.4 = 0.5735 and 0.0248 / 0.04 = 0.62, so the rows give
# 0.262 and 0.586, and 0.262 + 0.324 x 0.5735 = 0.447814 ns.
test read-1 {a delay between grid points agrees with the hand value} -body {
    set figures [figures_of compare_tables.lib interpolated]
    list [near [dict get $figures delay] 0.447814] [dict get $figures arc]
} -result {1 {A to Y, rise}}

test read-2 {a delay on a grid point is read exactly} -body {
    set figures [figures_of compare_tables.lib on_grid]
    list [expr {[dict get $figures delay] == 0.337999}] [dict get $figures arc]
} -result {1 {A to Y, fall}}

test read-3 {a point on the last index of a table is read exactly} -body {
    expr {[dict get [figures_of compare_tables.lib at_edge] delay] == 0.341977}
} -result 1

test read-4 {loads that end just short of the point stop the read} -body {
    figures_of compare_tables.lib past_load
} -returnCodes error -result {past_load A to Y cell_rise spans index_2 0.0234 to 0.0647, which leaves out 0.0648}

test read-5 {slews that start just past the point stop the read} -body {
    figures_of compare_tables.lib past_slew
} -returnCodes error -result {past_slew A to Y cell_rise spans index_1 0.3295 to 0.6408, which leaves out 0.3294}

test read-6 {a timing group without cell_fall stops the read} -body {
    figures_of compare_tables.lib no_fall
} -returnCodes error -result {no_fall A to Y has no cell_fall}

test read-7 {a cell without area stops the read} -body {
    figures_of compare_tables.lib no_area
} -returnCodes error -result {cell no_area has no area}

test read-8 {a cell without timing stops the read} -body {
    figures_of compare_tables.lib no_timing
} -returnCodes error -result {cell no_timing has no timing}

test read-9 {a missing cell stops the read} -body {
    figures_of compare_tables.lib ogsp_pg_1
} -returnCodes error -match glob -result {*compare_tables.lib has no cell ogsp_pg_1}

test read-10 {a library timed in ps is refused} -body {
    case_library compare_units_time.lib
} -returnCodes error -match glob -result {*compare_units_time.lib: time_unit is '1ps', not 1ns}

test read-11 {a library loaded in fF is refused} -body {
    case_library compare_units_load.lib
} -returnCodes error -match glob -result {*compare_units_load.lib: capacitive_load_unit is (1,ff), not (1,pf)}

test read-12 {a library cut off inside a table is refused} -body {
    case_library compare_garbled.lib
} -returnCodes error -match glob -result {*compare_garbled.lib: * is cut off before its '\}'}

# ---- energy --------------------------------------------------------------------

test energy-1 {the energy of the worst arc is rise plus fall power in fJ} -body {
    set figures [figures_of compare_kit.lib sg13g2_or2_1]
    list [near [dict get $figures energy] 10.0] [dict get $figures arc]
} -result {1 {A to X, rise}}

test energy-2 {the internal power of the worst arc's own condition is taken} -body {
    set figures [figures_of compare_kit.lib sg13g2_a21o_1]
    list [near [dict get $figures energy] 9.0] [dict get $figures arc]
} -result {1 {A1 to X when !B1, rise}}

test energy-3 {a cell without internal power has no energy} -body {
    dict get [figures_of compare_tables.lib no_power] energy
} -result {}

test energy-4 {internal power that misses the worst arc stops the read} -body {
    figures_of compare_tables.lib other_power
} -returnCodes error -result {cell other_power has no internal_power for its worst arc, A to Y, rise}

test energy-5 {internal power without rise_power stops the read} -body {
    figures_of compare_tables.lib no_rise_power
} -returnCodes error -result {no_rise_power internal_power of A to Y, rise has no rise_power}

# ---- pairs ---------------------------------------------------------------------

test pair-1 {the worse delay of a pair is taken with the slower cell first} -body {
    set slow [figures_of compare_kit.lib sg13g2_or2_1]
    set fast [figures_of compare_kit.lib sg13g2_and2_1]
    set total [::ogsp::compare::combine [list sg13g2_or2_1 $slow sg13g2_and2_1 $fast]]
    list [dict get $slow delay] [dict get $fast delay] [dict get $total delay] [dict get $total arc]
} -result {0.5 0.4 0.5 {sg13g2_or2_1 A to X, rise}}

test pair-2 {the worse delay of a pair is taken with the slower cell second} -body {
    set fast [figures_of compare_kit.lib sg13g2_a21o_1]
    set slow [figures_of compare_kit.lib sg13g2_and2_1]
    set total [::ogsp::compare::combine [list sg13g2_a21o_1 $fast sg13g2_and2_1 $slow]]
    list [dict get $fast delay] [dict get $slow delay] [dict get $total delay] [dict get $total arc]
} -result {0.3 0.4 0.4 {sg13g2_and2_1 B to X, fall}}

test pair-3 {a pair sums its area, leakage and energy} -body {
    set total [::ogsp::compare::combine [list \
        sg13g2_a21o_1 [figures_of compare_kit.lib sg13g2_a21o_1] \
        sg13g2_and2_1 [figures_of compare_kit.lib sg13g2_and2_1]]]
    list [near [dict get $total area] [expr {12.7008 + 9.072}]] \
        [near [dict get $total leakage] [expr {158.296 + 137.61}]] \
        [near [dict get $total energy] [expr {9.0 + 5.0}]]
} -result {1 1 1}

test pair-4 {a pair with one cell lacking internal power has no energy} -body {
    set total [::ogsp::compare::combine [list \
        sg13g2_or2_1 [figures_of compare_kit.lib sg13g2_or2_1] \
        no_power [figures_of compare_tables.lib no_power]]]
    list [dict get $total energy] [::ogsp::compare::value energy [dict get $total energy]]
} -result {{} {not given}}

# ---- paths ---------------------------------------------------------------------

# Every table of compare_paths.lib is a + b x slew + c x load, so bilinear
# reading is exact. path_first from any input, at 0.3294 ns into pin A of
# path_second (0.004 pF): A rise 0.10 + 0.20 x 0.3294 + 3 x 0.004 = 0.17788 ns,
# transitions 0.06094 (A rise), 0.08294 (A fall), 0.08094 (B rise) and
# 0.05094 ns (B fall). path_second from A at 0.08294 ns into 0.0648 pF:
# rise 0.20 + 0.50 x 0.08294 + 0.0648 = 0.30627 ns. The path is 0.48415 ns.
proc paths_library {} {
    return [case_library compare_paths.lib]
}

set twoStages {{path_first {} X} {path_second A Y}}
set oneStage {{path_second B Y}}

test path-1 {a two-stage path adds its stages, each at its own load and slew} -body {
    set figures [::ogsp::compare::path_delay [paths_library] $twoStages $slew $load]
    list [near [dict get $figures delay] 0.48415] [dict get $figures arc]
} -result {1 {path_first A to X, rise, then path_second A to Y, rise}}

test path-2 {a rise slower than its fall sets the delay, and a larger fall transition is passed on} -body {
    set figures [::ogsp::compare::stage [paths_library] path_first A X $slew 0.004]
    list [near [dict get $figures delay] 0.17788] [near [dict get $figures transition] 0.08294] \
        [dict get $figures arc]
} -result {1 1 {A to X, rise}}

# From B: fall 0.08 + 0.06588 + 0.012 = 0.15788 ns, rise transition 0.08094 ns
test path-3 {a fall slower than its rise sets the delay, and a larger rise transition is passed on} -body {
    set figures [::ogsp::compare::stage [paths_library] path_first B X $slew 0.004]
    list [near [dict get $figures delay] 0.15788] [near [dict get $figures transition] 0.08094] \
        [dict get $figures arc]
} -result {1 1 {B to X, fall}}

# path_second from B at 0.3294 ns into 0.0648 pF: 0.40 + 0.1647 + 0.0648 = 0.6295 ns
test path-4 {the slower of two paths is taken with the slower path first} -body {
    set figures [::ogsp::compare::worst_path [paths_library] [list $oneStage $twoStages] $slew $load]
    list [near [dict get $figures delay] 0.6295] [dict get $figures arc]
} -result {1 {path_second B to Y, rise}}

test path-5 {the slower of two paths is taken with the slower path second} -body {
    set figures [::ogsp::compare::worst_path [paths_library] [list $twoStages $oneStage] $slew $load]
    list [near [dict get $figures delay] 0.6295] [dict get $figures arc]
} -result {1 {path_second B to Y, rise}}

test path-6 {a stand-in sums area and leakage and takes each output's worst path} -body {
    set figures [::ogsp::compare::standin_figures [paths_library] {path_first path_second} \
        [list Y [list $twoStages] Z [list $oneStage]] $slew $load]
    list [near [dict get $figures area] 30.0] [near [dict get $figures leakage] 300.0] \
        [near [dict get $figures outputs Y delay] 0.48415] [near [dict get $figures outputs Z delay] 0.6295]
} -result {1 1 1 1}

test path-7 {a stage whose cell is missing stops the read} -body {
    ::ogsp::compare::path_delay [paths_library] {{nocell {} X}} $slew $load
} -returnCodes error -match glob -result {*compare_paths.lib has no cell nocell}

test path-8 {a next stage whose cell is missing stops the read} -body {
    ::ogsp::compare::path_delay [paths_library] {{path_first {} X} {nocell A Y}} $slew $load
} -returnCodes error -match glob -result {*compare_paths.lib has no cell nocell}

test path-9 {a stage entered on a pin the cell lacks stops the read} -body {
    ::ogsp::compare::path_delay [paths_library] {{path_second C Y}} $slew $load
} -returnCodes error -result {cell path_second has no pin C}

test path-10 {a stage leaving on a pin the cell lacks stops the read} -body {
    ::ogsp::compare::path_delay [paths_library] {{path_second A Z}} $slew $load
} -returnCodes error -result {cell path_second has no pin Z}

test path-11 {a next stage entered on a pin the cell lacks stops the read} -body {
    ::ogsp::compare::path_delay [paths_library] {{path_first {} X} {path_second C Y}} $slew $load
} -returnCodes error -result {cell path_second has no pin C}

test path-12 {a stage entered on a pin without timing stops the read} -body {
    ::ogsp::compare::path_delay [paths_library] {{path_second EN Y}} $slew $load
} -returnCodes error -result {cell path_second has no timing from EN to Y}

test path-13 {a next pin without capacitance stops the read} -body {
    ::ogsp::compare::path_delay [paths_library] {{path_first {} X} {path_second EN Y}} $slew $load
} -returnCodes error -result {cell path_second pin EN has no capacitance}

test path-14 {a stage without rise_transition stops the read} -body {
    ::ogsp::compare::path_delay [paths_library] {{path_no_transition A Y}} $slew $load
} -returnCodes error -result {path_no_transition A to Y has no rise_transition}

test path-15 {a later stage entered on no pin stops the read} -body {
    ::ogsp::compare::path_delay [paths_library] {{path_first {} X} {path_second {} Y}} $slew $load
} -returnCodes error -result {a path enters path_second on no pin after its first stage}

test path-16 {a stage whose output has no timing stops the read} -body {
    ::ogsp::compare::path_delay [paths_library] {{path_first {} A}} $slew $load
} -returnCodes error -result {cell path_first has no timing into A}

test path-17 {an empty path stops the read} -body {
    ::ogsp::compare::path_delay [paths_library] {} $slew $load
} -returnCodes error -result {a path holds no stage}

test path-18 {an output without paths stops the read} -body {
    ::ogsp::compare::worst_path [paths_library] {} $slew $load
} -returnCodes error -result {an output has no path}

test path-19 {a library cell's figure for an output is its worst arc into it} -body {
    set figures [::ogsp::compare::output_figures [case_library compare_adder_ours.lib] ogsp_fa_1 {S_N CO_N} $slew $load]
    list [dict get $figures outputs S_N] [dict get $figures outputs CO_N]
} -result {{delay 0.32 arc {B to S_N, fall}} {delay 0.26 arc {CI to CO_N, rise}}}

# ---- generator -----------------------------------------------------------------

test generate-1 {the generator writes the figures, ratios and run} -body {
    set result [generate]
    set rows [table_rows [dict get $result text]]
    list [dict get $result code] [dict get $result stderr] [dict get $result parts] \
        [string match {*from the run "case run".*} [dict get $result text]] \
        [string match {*written by the generator*} [dict get $result text]] \
        [find_row $rows ogsp_pg_1 {Worst delay (ns)}] \
        [find_row $rows ogsp_pg_1 {Area (um2)}] \
        [find_row $rows ogsp_pg_1 {Mean leakage (pW)}] \
        [find_row $rows ogsp_pg_1 {Energy of the worst arc (fJ)}] \
        [find_row $rows ogsp_cm2_1 {Worst delay (ns)}] \
        [find_row $rows ogsp_cm2_1 {Area (um2)}]
} -result [list 0 {} 0 1 1 \
    {ogsp_pg_1 {Worst delay (ns)} 0.4500 0.5000 0.90 0.5000 0.90} \
    {ogsp_pg_1 {Area (um2)} 18.14 18.14 1.00 18.14 1.00} \
    {ogsp_pg_1 {Mean leakage (pW)} 223.1 252.5 0.88 252.5 0.88} \
    {ogsp_pg_1 {Energy of the worst arc (fJ)} 12.00 15.00 0.80 15.00 0.80} \
    {ogsp_cm2_1 {Worst delay (ns)} 0.3600 0.4000 0.90 0.4000 0.90} \
    {ogsp_cm2_1 {Area (um2)} 19.96 21.77 0.92 21.77 0.92}]

test generate-2 {a cell missing from the library stops the generator} -body {
    set result [generate -cells {ogsp_pg_1 ogsp_cm2_1 ogsp_cm2_2}]
    list {*}[failure $result] [string match {*has no cell ogsp_cm2_2} [lindex [dict get $result stderr] 0]]
} -result {1 1 1 0 1}

test generate-3 {a garbled library stops the generator} -body {
    failure [generate -kitref [file join $cases compare_garbled.lib]]
} -result {1 1 1 0}

test generate-4 {a table value that is no number stops the generator} -body {
    set result [generate -ogsp [file join $cases compare_garbled_value.lib]]
    list {*}[failure $result] [string match {*'0.4.5' is not a number} [lindex [dict get $result stderr] 0]]
} -result {1 1 1 0 1}

test generate-5 {a missing library file stops the generator} -body {
    set result [generate -shipped [file join $cases compare_nofile.lib]]
    list {*}[failure $result] [string match {*cannot read Liberty *compare_nofile.lib} [lindex [dict get $result stderr] 0]]
} -result {1 1 1 0 1}

test generate-6 {a kit cell missing from the library stops the generator} -body {
    failure [generate -shipped [file join $cases compare_tables.lib]]
} -result {1 1 1 0}

test generate-7 {a run without a name stops the generator} -body {
    failure [generate -run ""]
} -result {1 1 1 0}

test generate-8 {a cell without kit equivalent stops the generator} -body {
    failure [generate -cells ogsp_csum4_1]
} -result {1 1 1 0}

test generate-9 {CORNER in a path names each corner's file} -body {
    set folder [file join [tcltest::temporaryDirectory] corners]
    file mkdir $folder
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        file copy -force [file join $cases compare_ours.lib] [file join $folder ours_$corner.lib]
    }
    set result [generate -ogsp [file join $folder ours_CORNER.lib]]
    file delete -force $folder
    list [dict get $result code] \
        [regexp -all {ours_(typ_1p20V_25C|slow_1p08V_125C)\.lib} [dict get $result text]]
} -result {0 2}

# compare_adder_kit.lib has flat tables. S_N: xor2 0.2 + xnor2 from A 0.25 =
# 0.45 ns against xnor2 from B 0.3 ns. CO_N: nand2 0.12 + and2 from A 0.2 =
# 0.32 ns against o21ai 0.18 + and2 from B 0.22 = 0.40 ns. Area 50.8032 um2,
# leakage 390 pW.
proc generate_adders {args} {
    global cases
    return [generate -cells {ogsp_tgmux2_1 ogsp_fa_1} \
        -ogsp [file join $cases compare_adder_ours.lib] \
        -shipped [file join $cases compare_adder_kit.lib] \
        -kitref [file join $cases compare_adder_kit.lib] {*}$args]
}

test generate-10 {the generator sets the full adder beside its stand-in and the mux beside the kit's} -body {
    set result [generate_adders]
    set rows [table_rows [dict get $result text]]
    list [dict get $result code] [dict get $result stderr] \
        [find_row $rows typ_1p20V_25C {Area (um2)}] \
        [find_row $rows typ_1p20V_25C {Mean leakage (pW)}] \
        [find_row $rows typ_1p20V_25C {Worst delay to S_N (ns)}] \
        [find_row $rows slow_1p08V_125C {Worst delay to CO_N (ns)}] \
        [find_row $rows typ_1p20V_25C S_N] \
        [find_row $rows slow_1p08V_125C CO_N] \
        [find_row $rows ogsp_tgmux2_1 {Worst delay (ns)}] \
        [find_row $rows ogsp_tgmux2_1 {Energy of the worst arc (fJ)}] \
        [find_row $rows sg13g2_o21ai_1]
} -result [list 0 {} \
    {typ_1p20V_25C {Area (um2)} 30.00 50.80 0.59 50.80 0.59} \
    {typ_1p20V_25C {Mean leakage (pW)} 195.0 390.0 0.50 390.0 0.50} \
    {typ_1p20V_25C {Worst delay to S_N (ns)} 0.3200 0.4500 0.71 0.4500 0.71} \
    {slow_1p08V_125C {Worst delay to CO_N (ns)} 0.2600 0.4000 0.65 0.4000 0.65} \
    {typ_1p20V_25C S_N {B to S_N, fall} {sg13g2_xor2_1 A to X, rise, then sg13g2_xnor2_1 A to Y, rise} {sg13g2_xor2_1 A to X, rise, then sg13g2_xnor2_1 A to Y, rise}} \
    {slow_1p08V_125C CO_N {CI to CO_N, rise} {sg13g2_o21ai_1 B1 to Y, rise, then sg13g2_and2_1 B to X, fall} {sg13g2_o21ai_1 B1 to Y, rise, then sg13g2_and2_1 B to X, fall}} \
    {ogsp_tgmux2_1 {Worst delay (ns)} 0.2800 0.3500 0.80 0.3500 0.80} \
    {ogsp_tgmux2_1 {Energy of the worst arc (fJ)} 6.00 8.00 0.75 8.00 0.75} \
    {sg13g2_o21ai_1 {A1 = A, A2 = B, B1 = CI} {Y = either_n}}]

test generate-11 {a stand-in gate missing from the library stops the generator} -body {
    set result [generate_adders -cells ogsp_fa_1 -kitref [file join $cases compare_kit.lib]]
    list {*}[failure $result] [string match {*compare_kit.lib has no cell sg13g2_xor2_1} [lindex [dict get $result stderr] 0]]
} -result {1 1 1 0 1}

test generate-12 {a garbled library stops the generator on the full adder} -body {
    set result [generate_adders -cells ogsp_fa_1 -shipped [file join $cases compare_garbled.lib]]
    list {*}[failure $result] [string match {*compare_garbled.lib: * is cut off before its '\}'} [lindex [dict get $result stderr] 0]]
} -result {1 1 1 0 1}

test generate-13 {a full adder missing from the library stops the generator} -body {
    set result [generate_adders -cells ogsp_fa_1 -ogsp [file join $cases compare_ours.lib]]
    list {*}[failure $result] [string match {*compare_ours.lib has no cell ogsp_fa_1} [lindex [dict get $result stderr] 0]]
} -result {1 1 1 0 1}

test generate-14 {a cell without kit equivalent is named with the cells that have one} -body {
    dict get [generate -cells ogsp_csum4_1] stderr
} -result {{kit_comparison: ogsp_csum4_1 has no kit equivalent, expected one of ogsp_pg_1, ogsp_cm2_1, ogsp_cm2_2, ogsp_tgmux2_1, ogsp_fa_1}}

test generate-15 {the two-cell equivalents whose worst edge switches one kit output are named} -body {
    set text [dict get [generate] text]
    list [string match {*switches only one of the two kit cells' outputs, as in ogsp_pg_1 and ogsp_cm2_1, the kit figure still adds both cells' energies*} $text] \
        [string match {*both energies, and the slower of the two sets its delay. Where the input edge*} $text]
} -result {1 1}

test generate-16 {a document without such an equivalent has no such sentence} -body {
    set result [generate_adders]
    list [dict get $result code] [string match {*switches only one*} [dict get $result text]]
} -result {0 0}

test document-1 {an equivalent of one kit cell named as one of two stops the document} -body {
    ::ogsp::compare::document run {ogsp_tgmux2_1 {sg13g2_mux2_1}} {} ogsp_tgmux2_1 {} {} {} 0.3 0.06
} -returnCodes error -result {ogsp_tgmux2_1 is named as a two-cell equivalent, but has no kit equivalent of two cells}

test document-2 {a cell without a pair named as a two-cell equivalent stops the document} -body {
    ::ogsp::compare::document run {ogsp_pg_1 {sg13g2_or2_1 sg13g2_and2_1}} {} ogsp_fa_1 {} {} {} 0.3 0.06
} -returnCodes error -result {ogsp_fa_1 is named as a two-cell equivalent, but has no kit equivalent of two cells}

# ---- benches -------------------------------------------------------------------

# The benches are checked against the figures of a finished views all.
# OGSP_BUILD can point them at another build folder. A missing netlist or
# Liberty fails them.
set build [expr {[info exists env(OGSP_BUILD)] ? $env(OGSP_BUILD) : [file join $testRoot build]}]
set benches [file join $testRoot benches]

proc need {path} {
    if {![file readable $path]} {
        error "no $path, which views all writes"
    }
    return $path
}

# A deck runs in a folder of its own, beside the kit's .spiceinit and the
# cell's extracted netlist. Any error line in the output fails the bench.
proc run_bench {deck cell} {
    global build benches env
    set folder [file join [tcltest::temporaryDirectory] bench_[file rootname $deck]]
    file delete -force $folder
    file mkdir $folder
    set root [file normalize $env(PDK_ROOT)]
    file copy [need [file join $root ihp-sg13g2 libs.tech ngspice .spiceinit]] $folder
    file copy [need [file join $build extracted $cell.spice]] $folder
    file copy [need [file join $benches $deck]] $folder
    set status [catch {exec env -C $folder PDK=ihp-sg13g2 PDK_ROOT=$root OMP_NUM_THREADS=1 \
        ngspice -b $deck 2>@1} output]
    file delete -force $folder
    if {$status} {
        error "ngspice failed on $deck: [lindex [split [string trim $output] \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp {(?i)\merror\M|abort|too small|singular|no convergence|not found} $line]} {
            error "ngspice on $deck: [string trim $line]"
        }
    }
    if {![regexp -line {^bench_end$} $output]} {
        error "ngspice on $deck stopped before its end"
    }
    return $output
}

proc bench_lines {output kind} {
    set found {}
    foreach line [regexp -all -inline -line "^$kind .*\$" $output] {
        set values {}
        foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set values $name $value
        }
        lappend found $values
    }
    if {![llength $found]} {
        error "the bench printed no $kind line"
    }
    return $found
}

proc liberty_cell {path name} {
    set library [::ogsp::libread::read [need $path]]
    return [list $library [::ogsp::libread::cell $library $name]]
}

proc state_key {levels} {
    return [lsort -stride 2 $levels]
}

# Levels of a when string such as G_N&!P_N
proc when_levels {when} {
    set levels {}
    foreach term [split $when &] {
        set term [string trim $term]
        if {[string index $term 0] eq "!"} {
            dict set levels [string range $term 1 end] 0
        } else {
            dict set levels $term 1
        }
    }
    return $levels
}

proc rise_power {library cell output related slew load} {
    set pin [::ogsp::libread::pin $cell $output]
    foreach group [::ogsp::libread::children $pin internal_power] {
        if {[::ogsp::libread::attribute $group related_pin] eq $related
                && ![dict exists $group attributes when]} {
            set table [::ogsp::libread::table $library [lindex [::ogsp::libread::children $group rise_power] 0]]
            return [::ogsp::libread::lookup $table $slew $load]
        }
    }
    error "no internal_power of $related to $output"
}

# Supply energy less leakage less C x VDD^2 of the 0.3 pF load, against the
# Liberty's rise_power at 2.5074 ns and 0.3 pF. Gives the misses.
proc energy_misses {output library cell pin related} {
    set values [lindex [bench_lines $output energy] 0]
    set vdd 1.2
    set internal [expr {[dict get $values internal] * 1e15}]
    set supply [expr {[dict get $values supply] * 1e15}]
    set load [expr {[dict get $values load] * 1e15}]
    set expected [expr {[rise_power $library $cell $pin $related 2.5074 0.3] * 1e3}]
    puts [format "%s %s to %s: supply %.2f fJ, C x VDD^2 %.2f fJ, internal %.3f fJ, Liberty rise_power %.3f fJ" \
        [lindex [dict get $cell args] 0] $related $pin $supply $load $internal $expected]
    set misses {}
    if {[dict get $values start] > 0.02 * $vdd || [dict get $values end] < 0.98 * $vdd} {
        lappend misses "$pin runs from [dict get $values start] V to [dict get $values end] V"
    }
    if {$supply / $load < 1.0 || $supply / $load > 1.1} {
        lappend misses "supply energy is [format %.3f [expr {$supply / $load}]] x C x VDD^2"
    }
    if {abs($internal / $expected - 1) > 0.2} {
        lappend misses "internal energy $internal fJ against $expected fJ"
    }
    return $misses
}

test bench-1 {ogsp_cm2_1 leakage of every input state agrees with its Liberty} -body {
    lassign [liberty_cell [file join $build views lib ogsparse_typ_1p20V_25C.lib] ogsp_cm2_1] library cell
    set liberty {}
    foreach group [::ogsp::libread::children $cell leakage_power] {
        dict set liberty [state_key [when_levels [::ogsp::libread::attribute $group when]]] \
            [::ogsp::libread::number $group value]
    }
    set bench {}
    set misses {}
    foreach values [bench_lines [run_bench cm2_1_leakage.sp ogsp_cm2_1] leakage] {
        set power [expr {[dict get $values power] * 1e12}]
        set group [expr {[dict get $values G_N] && ([dict get $values P_N] || [dict get $values GPREV_N])}]
        set propagate [expr {[dict get $values P_N] || [dict get $values PPREV_N]}]
        if {abs([dict get $values GG_N] - 1.2 * $group) > 0.024 || abs([dict get $values GP_N] - 1.2 * $propagate) > 0.024} {
            lappend misses "outputs off their rails in [state_key $values]"
        }
        dict unset values power
        dict unset values GG_N
        dict unset values GP_N
        dict set bench [state_key $values] $power
    }
    set total 0.0
    dict for {state power} $bench {
        set total [expr {$total + $power}]
        if {![dict exists $liberty $state]} {
            lappend misses "no leakage_power for $state"
        } elseif {abs($power / [dict get $liberty $state] - 1) > 0.1} {
            lappend misses "$state: $power pW against [dict get $liberty $state] pW"
        }
    }
    set mean [expr {$total / [dict size $bench]}]
    set expected [::ogsp::libread::number $cell cell_leakage_power]
    puts [format "ogsp_cm2_1 leakage: bench mean %.2f pW, Liberty %.2f pW, states %.1f to %.1f pW" \
        $mean $expected [tcl::mathfunc::min {*}[dict values $bench]] [tcl::mathfunc::max {*}[dict values $bench]]]
    if {abs($mean / $expected - 1) > 0.1} {
        lappend misses "mean $mean pW against $expected pW"
    }
    list [dict size $bench] [dict size $liberty] $misses
} -result {16 16 {}}

test bench-2 {ogsp_cm2_1 energy of a slow rise into 0.3 pF agrees with its Liberty} -body {
    lassign [liberty_cell [file join $build views lib ogsparse_typ_1p20V_25C.lib] ogsp_cm2_1] library cell
    energy_misses [run_bench cm2_1_energy.sp ogsp_cm2_1] $library $cell GP_N PPREV_N
} -result {}

# The one transmission-gate arc held to C x VDD^2: A1 to X with S high
test bench-4 {ogsp_tgmux2_1 energy of a slow rise through its transmission gate agrees with its Liberty} -body {
    lassign [liberty_cell [file join $build views lib ogsparse_typ_1p20V_25C.lib] ogsp_tgmux2_1] library cell
    energy_misses [run_bench tgmux2_1_energy.sp ogsp_tgmux2_1] $library $cell X A1
} -result {}

test bench-3 {sg13g2_and2_1 energy of a slow rise into 0.3 pF agrees with the kit reference} -body {
    lassign [liberty_cell [file join $build kitref lib kitref_typ_1p20V_25C.lib] sg13g2_and2_1] library cell
    set output [run_bench and2_1_energy.sp sg13g2_and2_1]
    set misses [energy_misses $output $library $cell X A]
    lassign [liberty_cell [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_typ_1p20V_25C.lib] sg13g2_and2_1] shipped shippedCell
    puts [format "sg13g2_and2_1 A to X: shipped rise_power %.3f fJ" \
        [expr {[rise_power $shipped $shippedCell X A 2.5074 0.3] * 1e3}]]
    set misses
} -result {}

cleanupTests
