# ------------------------------------------------------------------------------
# char_logic.test : arcs, limits and writers of the characteriser, no ngspice
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {spice driver characterise arcs decks jobs tables liberty verilog} {
    source [file join $testRoot lib $part.tcl]
}
set cases [file join $testRoot tests cases]

set pg {
    name ogsp_pg_1 footprint ogsp_pg inputs {A_N B_N} outputs {G_N P_N}
    function {G_N {A_N | B_N} P_N {A_N & B_N}}
    ports {G_N P_N A_N B_N VDD VSS} area 10.0
}
set cm2 {
    name ogsp_cm2_1 footprint ogsp_cm2 inputs {G_N P_N GPREV_N PPREV_N} outputs {GG_N GP_N}
    function {GG_N {G_N & (P_N | GPREV_N)} GP_N {P_N | PPREV_N}}
    ports {GG_N GP_N G_N P_N GPREV_N PPREV_N VDD VSS} area 12.0
}
set typical [dict create name typ_1p20V_25C process tt section mos_tt vdd 1.20 temp 25 \
    edges [::ogsp::driver::ramp]]

proc find_arc {arcs input output} {
    foreach arc $arcs {
        if {[dict get $arc related_pin] eq $input && [dict get $arc pin] eq $output} {
            return $arc
        }
    }
    error "no arc $input to $output"
}

# ---- functions ---------------------------------------------------------------

test function-1 {parse and evaluate the carry merge function} -body {
    set tree [::ogsp::liberty::parse {G_N & (P_N | GPREV_N)}]
    lmap state [::ogsp::char::states {G_N P_N GPREV_N}] {
        ::ogsp::liberty::evaluate $tree $state
    }
} -result {0 0 0 0 0 1 1 1}

test function-2 {Liberty precedence, juxtaposition and postfix not} -body {
    set tree [::ogsp::liberty::parse {A B' + C ^ D}]
    list [::ogsp::verilog::expression $tree] [::ogsp::liberty::support $tree]
} -result {{(A & ~B) | (C ^ D)} {A B C D}}

test function-3 {an unbalanced function is refused} -body {
    ::ogsp::liberty::parse {(A | B}
} -returnCodes error -result {function '(A | B': missing ')'}

test function-4 {when strings list every input} -body {
    ::ogsp::liberty::when {A_N B_N} {A_N 1 B_N 0}
} -result {A_N&!B_N}

# ---- arcs --------------------------------------------------------------------

test arcs-1 {the bit cell has four positive-unate arcs of one side state each} -body {
    lmap arc [::ogsp::char::arcs $pg] {
        list [dict get $arc related_pin] [dict get $arc pin] [dict get $arc sense] \
            [llength [dict get $arc candidates rise]] [llength [dict get $arc candidates fall]]
    }
} -result {{A_N G_N positive_unate 1 1} {B_N G_N positive_unate 1 1} {A_N P_N positive_unate 1 1} {B_N P_N positive_unate 1 1}}

test arcs-2 {side states of G_N to GG_N in the carry merge} -body {
    set arc [find_arc [::ogsp::char::arcs $cm2] G_N GG_N]
    lmap candidate [dict get $arc candidates rise] {dict get $candidate side}
} -result {{P_N 0 GPREV_N 1 PPREV_N 0} {P_N 0 GPREV_N 1 PPREV_N 1} {P_N 1 GPREV_N 0 PPREV_N 0} {P_N 1 GPREV_N 0 PPREV_N 1} {P_N 1 GPREV_N 1 PPREV_N 0} {P_N 1 GPREV_N 1 PPREV_N 1}}

test arcs-3 {the carry merge has no arc from PPREV_N to GG_N} -body {
    lmap arc [::ogsp::char::arcs $cm2] {
        list [dict get $arc related_pin] [dict get $arc pin]
    }
} -result {{G_N GG_N} {P_N GG_N} {GPREV_N GG_N} {P_N GP_N} {PPREV_N GP_N}}

test arcs-quiet-1 {a side state that leaves the other output still is tried first} -body {
    set arc [lindex [::ogsp::char::arcs $cm2] 1]
    lmap candidate [dict get $arc candidates rise] {
        list [dict get $candidate side] [dict get $candidate toggles]
    }
} -result {{{G_N 1 GPREV_N 0 PPREV_N 1} 0} {{G_N 1 GPREV_N 0 PPREV_N 0} 1}}

test arcs-quiet-2 {the quiet state wins a tie for the slowest from either place} -body {
    list [::ogsp::char::slowest {0.2500 0.2500}] [::ogsp::char::slowest {0.2500 0.25005}] \
        [::ogsp::char::slowest {0.2490 0.2500}]
} -result {0 0 1}

test arcs-4 {an exclusive or is non-unate with both input edges per output edge} -body {
    set arc [::ogsp::char::arcs {name x inputs {A B} outputs Y function {Y {A ^ B}} ports {Y A B VDD VSS}}]
    set arc [lindex $arc 0]
    list [dict get $arc sense] [lmap candidate [dict get $arc candidates rise] {
        list [dict get $candidate edge] [dict get $candidate side]
    }]
} -result {non_unate {{rise {B 0}} {fall {B 1}}}}

test arcs-5 {an inverter is negative unate, output rise from input fall} -body {
    set arc [lindex [::ogsp::char::arcs {name i inputs A outputs Y function {Y !A} ports {Y A VDD VSS}}] 0]
    list [dict get $arc sense] [dict get [lindex [dict get $arc candidates rise] 0] edge]
} -result {negative_unate fall}

test arcs-6 {a function over a name that is not an input is refused} -body {
    ::ogsp::char::arcs {name x inputs A outputs Y function {Y {A & C}} ports {Y A VDD VSS}}
} -returnCodes error -result {x: function of Y uses C, which is not an input}

# ---- slowest side state ------------------------------------------------------

test slowest-1 {slowest state last} -body {
    ::ogsp::char::slowest {0.210 0.250}
} -result 1

test slowest-2 {slowest state first} -body {
    ::ogsp::char::slowest {0.250 0.210}
} -result 0

test slowest-3 {an exact tie goes to the first state} -body {
    ::ogsp::char::slowest {0.250 0.250 0.1}
} -result 0

test slowest-4 {within the tie margin the first state is kept} -body {
    ::ogsp::char::slowest [list 0.250 [expr {0.250 + 0.99 * $::ogsp::char::tie}]]
} -result 0

test slowest-5 {just past the tie margin the later state wins} -body {
    ::ogsp::char::slowest [list 0.250 [expr {0.250 + 1.01 * $::ogsp::char::tie}]]
} -result 1

test slowest-6 {no states is an error} -body {
    ::ogsp::char::slowest {}
} -returnCodes error -result {no side states to choose from}

# ---- conditions of non-unate arcs -----------------------------------------------

set fa {
    name ogsp_fa_1 footprint ogsp_fa inputs {A B CI} outputs {S_N CO_N}
    function {S_N {!(A ^ B ^ CI)} CO_N {!((A & B) | (A & CI) | (B & CI))}}
    ports {CO_N S_N A B CI VDD VSS} area 40.0
    nodes {half {A ^ B} sum {A ^ B ^ CI} carry {(A & B) | (A & CI) | (B & CI)}}
}

test conditions-1 {the sum of the full adder splits by the other inputs' parity} -body {
    set arc [find_arc [::ogsp::char::arcs $fa] A S_N]
    list [dict get $arc sense] [lmap condition [::ogsp::char::conditions $arc] {
        list [dict get $condition sense] [dict get $condition when]
    }]
} -result {non_unate {{positive_unate !B&CI|B&!CI} {negative_unate !B&!CI|B&CI}}}

test conditions-2 {a unate arc has no conditions} -body {
    ::ogsp::char::conditions [find_arc [::ogsp::char::arcs $fa] A CO_N]
} -result {}

test conditions-3 {the mux select is positive with A1 high and A0 low} -body {
    set mux {name m inputs {A0 A1 S} outputs X function {X {(A0 & !S) | (A1 & S)}} ports {X A0 A1 S VDD VSS}}
    lmap condition [::ogsp::char::conditions [find_arc [::ogsp::char::arcs $mux] S X]] {
        dict get $condition when
    }
} -result {!A0&A1 A0&!A1}

# Side states of A to S_N for a rising S_N, in candidate order: the two
# negative ones (B = CI, CO_N still) come first.
proc fa_rise_states {} {
    set arc [find_arc [::ogsp::char::arcs $::fa] A S_N]
    lmap candidate [dict get $arc candidates rise] {
        list [dict get $candidate sense] [dict get $candidate side]
    }
}

proc pick_sides {delays} {
    set arc [find_arc [::ogsp::char::arcs $::fa] A S_N]
    set picks [::ogsp::char::picks $arc rise $delays]
    lmap role {default positive_unate negative_unate} {
        dict get $picks $role side
    }
}

test picks-1 {candidate order of the full adder's sum arc} -body {
    fa_rise_states
} -result {{negative_unate {B 0 CI 0}} {negative_unate {B 1 CI 1}} {positive_unate {B 0 CI 1}} {positive_unate {B 1 CI 0}}}

test picks-2 {the slowest of each sense is taken, later state slower} -body {
    pick_sides {0.30 0.32 0.40 0.45}
} -result {{B 1 CI 0} {B 1 CI 0} {B 1 CI 1}}

test picks-3 {the slowest of each sense is taken, earlier state slower} -body {
    pick_sides {0.32 0.30 0.45 0.40}
} -result {{B 0 CI 1} {B 0 CI 1} {B 0 CI 0}}

test picks-4 {the default follows the slower sense either way} -body {
    list [pick_sides {0.50 0.32 0.45 0.40}] [pick_sides {0.32 0.50 0.40 0.45}]
} -result {{{B 0 CI 0} {B 0 CI 1} {B 0 CI 0}} {{B 1 CI 1} {B 1 CI 0} {B 1 CI 1}}}

test picks-5 {a delay list that does not match the side states is refused} -body {
    pick_sides {0.30 0.32 0.40}
} -returnCodes error -result {A_to_S_N: 3 delays for 4 side states}

test picks-6 {a state picked for two roles runs once} -body {
    set arc [find_arc [::ogsp::char::arcs $::fa] A S_N]
    lmap item [::ogsp::char::runs_by_candidate [::ogsp::char::picks $arc rise {0.30 0.32 0.40 0.45}]] {
        list [dict get [lindex $item 0] side] [lindex $item 1]
    }
} -result {{{B 1 CI 0} {default positive_unate}} {{B 1 CI 1} negative_unate}}

# ---- corner check of the picks -------------------------------------------------

set xor {name x footprint xor inputs {A B} outputs X function {X {A ^ B}} ports {X A B VDD VSS}}

# Measures of the side-state task of A to X: for each output edge and side
# state, the middle point and then the four corner points. figures gives,
# per side state in candidate order, five delays and five transitions.
proc select_measures {figures} {
    set measures {}
    foreach outEdge {rise fall} {
        lassign [expr {$outEdge eq "rise" ? {0.0 1.2} : {1.2 0.0}}] first last
        foreach {delays transitions} $figures {
            foreach delay $delays transition $transitions {
                lappend measures [dict create level_start $first level_end $last delay [expr {$delay * 1e-9}] \
                    transition [expr {$transition * 1e-9}] charge -1e-13 current_start -1e-10]
            }
        }
    }
    return $measures
}

# Side states swept over the grid for a rising X, with the roles each serves
proc swept {figures} {
    global xor typical
    set arc [lindex [::ogsp::char::arcs $xor] 0]
    set task [::ogsp::char::select_job $xor $typical work $arc]
    set next [lindex [::ogsp::char::select_done $xor $typical work $arc $task [select_measures $figures]] 0]
    set result {}
    foreach group [dict get $next groups] {
        if {[dict get $group outEdge] eq "rise"} {
            lappend result [dict get $group candidate side] [dict get $group roles]
        }
    }
    return $result
}

test corners-1 {the side-state task runs the middle and the four corner points} -body {
    set arc [lindex [::ogsp::char::arcs $xor] 0]
    set task [::ogsp::char::select_job $xor $typical work $arc]
    list [llength [dict get $task groups]] [dict get $task runs] \
        [lmap run [dict get [lindex [dict get $task groups] 0] runs] {
            list [dict get $run slew] [dict get $run loads X]
        }]
} -result {4 20 {{0.3294 0.0648} {0.0186 0.001} {0.0186 0.3} {2.5074 0.001} {2.5074 0.3}}}

test corners-2 {a state slower at the middle keeps the grid alone when no corner flips} -body {
    swept {{0.30 0.1 0.5 0.2 0.6} {0.05 0.1 0.2 0.3 0.4}
           {0.25 0.09 0.4 0.1 0.5} {0.05 0.1 0.2 0.3 0.4}}
} -result {{B 0} {default positive_unate} {B 1} negative_unate}

test corners-3 {the later state, faster at the middle, is swept where it is slower at a corner} -body {
    swept {{0.30 0.1 0.5 0.2 0.6} {0.05 0.1 0.2 0.3 0.4}
           {0.25 0.09 0.4 0.3 0.5} {0.05 0.1 0.2 0.3 0.4}}
} -result {{B 0} {default positive_unate} {B 1} {negative_unate default}}

test corners-4 {the earlier state, faster at the middle, is swept where it is slower at a corner} -body {
    swept {{0.25 0.09 0.4 0.3 0.5} {0.05 0.1 0.2 0.3 0.4}
           {0.30 0.1 0.5 0.2 0.6} {0.05 0.1 0.2 0.3 0.4}}
} -result {{B 1} {default negative_unate} {B 0} {positive_unate default}}

test corners-5 {a transition greater at a corner sweeps the state too} -body {
    swept {{0.30 0.1 0.5 0.2 0.6} {0.05 0.1 0.2 0.3 0.4}
           {0.25 0.09 0.4 0.1 0.5} {0.05 0.1 0.2 0.3 0.45}}
} -result {{B 0} {default positive_unate} {B 1} {negative_unate default}}

test corners-6 {a corner difference within the characteriser's accuracy sweeps nothing} -body {
    set inside [expr {0.2 * (1 + 0.99 * $::ogsp::char::flipShare)}]
    set past [expr {0.2 * (1 + 1.01 * $::ogsp::char::flipShare)}]
    list [::ogsp::char::flips {delay {0.2} transition {0.1}} [list [list delay $inside transition 0.1]]] \
        [::ogsp::char::flips {delay {0.2} transition {0.1}} [list [list delay $past transition 0.1]]] \
        [::ogsp::char::flips {delay {0.05} transition {0.1}} [list [list delay [expr {0.05 + 0.99 * $::ogsp::char::flipTime}] transition 0.1]]] \
        [::ogsp::char::flips {delay {0.05} transition {0.1}} [list [list delay [expr {0.05 + 1.01 * $::ogsp::char::flipTime}] transition 0.1]]]
} -result {{} 0 {} 0}

test corners-7 {corner figures of unequal length are refused} -body {
    ::ogsp::char::flips {delay {0.2 0.3} transition {0.1 0.1}} {{delay {0.2} transition {0.1}}}
} -returnCodes error -result {corner check: 1 delay values against the pick's 2}

# Delay greatest in one state and transition in the other, at different points
test greatest-1 {each table takes its greatest value at each point, in either order} -body {
    set one {side_rise {B 0} cell_rise {{0.3 0.1}} rise_transition {{0.2 0.2}} rise_power {{0.01 0.03}}}
    set two {side_rise {B 1} cell_rise {{0.2 0.4}} rise_transition {{0.25 0.1}} rise_power {{0.02 0.01}}}
    list [::ogsp::char::greatest [list $one $two]] [::ogsp::char::greatest [list $two $one]]
} -result {{side_rise {B 0} cell_rise {{0.3 0.4}} rise_transition {{0.25 0.2}} rise_power {{0.02 0.03}}} {side_rise {B 1} cell_rise {{0.3 0.4}} rise_transition {{0.25 0.2}} rise_power {{0.02 0.03}}}}

# ---- windows -----------------------------------------------------------------

test window-1 {a fixed step follows the output edge estimate} -body {
    lassign [::ogsp::char::window 0.3294 0.0648 1 1.6666667 $::ogsp::char::fixedStep] stop step
    set edge [expr {$::ogsp::char::outputBase + $::ogsp::char::outputPerPf * 0.0648 \
        + $::ogsp::char::outputRamp * 0.3294 / 0.6}]
    expr {abs($step - $edge / [dict get $::ogsp::char::fixedStep parts]) < 1e-12}
} -result 1

test window-2 {a fixed step stops at its smallest value} -body {
    lassign [::ogsp::char::window 0.0186 0.001 1 1.6666667 [dict replace $::ogsp::char::fixedStep min 0.001]] stop step
    set step
} -result 0.001

test window-3 {a fixed step stops at its largest value} -body {
    lassign [::ogsp::char::window 2.5074 0.3 1 1.6666667 $::ogsp::char::fixedStep] stop step
    expr {$step == [dict get $::ogsp::char::fixedStep max]}
} -result 1

test window-4 {the window covers the ramp and grows with the load and stretch} -body {
    lassign [::ogsp::char::window 2.5074 0.3] stop1
    lassign [::ogsp::char::window 2.5074 0.3 2] stop2
    list [expr {$stop1 > 2.5074 / 0.6 + 10}] [expr {$stop2 - $stop1 == $::ogsp::char::settleBase + $::ogsp::char::settlePerPf * 0.3}]
} -result {1 1}

test window-5 {under truncation control the largest step is a share of the window} -body {
    lassign [::ogsp::char::window 0.3294 0.0648] stop step
    expr {abs($step - $stop / [dict get $::ogsp::char::stepping parts]) < 1e-15}
} -result 1

test window-6 {the window covers the whole driver edge} -body {
    lassign [::ogsp::char::window 2.5074 0.3 1 4.5] stop
    expr {$stop - (0.01 + 2.5074 * 4.5 + $::ogsp::char::settleBase + $::ogsp::char::settlePerPf * 0.3)}
} -result 0.0

# ---- settling ------------------------------------------------------------------

set arc [find_arc [::ogsp::char::arcs $pg] A_N G_N]

proc arc_run {start end} {
    return [dict create delay 1e-10 transition 5e-11 charge -1e-13 current_start -1e-10 \
        level_start $start level_end $end]
}

test settle-1 {an output inside the settling margin passes} -body {
    ::ogsp::char::check_arc_run $pg $typical $arc rise \
        [arc_run 0.0 [expr {1.2 * (1 - 0.99 * $::ogsp::char::settled)}]]
} -result {}

test settle-2 {an output just past the settling margin is refused} -body {
    ::ogsp::char::check_arc_run $pg $typical $arc rise \
        [arc_run 0.0 [expr {1.2 * (1 - 1.01 * $::ogsp::char::settled)}]]
} -returnCodes error -result {ogsp_pg_1: G_N ends at 1.176 V, not at 1.2 V, for the rise edge of A_N_to_G_N}

test settle-3 {an output that starts off its rail is refused} -body {
    ::ogsp::char::check_arc_run $pg $typical $arc fall [arc_run 1.0 0.0]
} -returnCodes error -result {ogsp_pg_1: G_N starts at 1 V, not at 1.2 V, for the fall edge of A_N_to_G_N}

test settle-4 {a short window is noticed and stretched up to its limit} -body {
    set group [dict create outEdge rise]
    set low [arc_run 0.0 [expr {1.2 * (1 - 1.01 * $::ogsp::char::settled)}]]
    set high [arc_run 0.0 [expr {1.2 * (1 - 0.99 * $::ogsp::char::settled)}]]
    list [::ogsp::char::run_unsettled $pg 1.2 $group {} $low] \
        [::ogsp::char::run_unsettled $pg 1.2 $group {} $high] \
        [::ogsp::char::longer $pg [expr {$::ogsp::char::maxStretch / 2}]]
} -result {1 0 8}

# three runs of a rising G_N, the second ending off its rail
proc settle_task {{stretch 1}} {
    global pg typical
    set runs [lmap slew {0.1 0.2 0.3} {
        ::ogsp::char::run $pg $slew {G_N 0.01} {A_N {1 0} B_N {0 0}} $stretch
    }]
    return [dict create label "ogsp_pg_1 typ_1p20V_25C arc A_N_to_G_N" runs 3 \
        groups [list [dict create outEdge rise runs $runs]]]
}
set settleMeasures [list [arc_run 0.0 1.2] [arc_run 0.0 1.0] [arc_run 0.0 1.2]]

test settle-6 {only a run that has not settled is run again, with a window twice as long} -body {
    set again [::ogsp::char::settle_again $pg $typical [settle_task] $settleMeasures]
    set group [lindex [dict get $again groups] 0]
    set before [dict get [lindex [dict get [lindex [dict get [settle_task] groups] 0] runs] 1] stop]
    list [dict get $again label] [dict get $again runs] \
        [lmap run [dict get $group runs] {dict get $run stretch}] \
        [lmap known [dict get $group known] {expr {$known eq "" ? "run" : [dict get $known level_end]}}] \
        [expr {[dict get [lindex [dict get $group runs] 1] stop] > $before}] \
        [expr {[::ogsp::char::unmeasured $group] eq [list [lindex [dict get $group runs] 1]]}]
} -result {{ogsp_pg_1 typ_1p20V_25C arc A_N_to_G_N, longer windows} 1 {1 2 1} {1.2 run 1.2} 1 1}

test settle-7 {a task whose runs have all settled is not run again} -body {
    ::ogsp::char::settle_again $pg $typical [settle_task] [list [arc_run 0.0 1.2] [arc_run 0.0 1.2] [arc_run 0.0 1.2]]
} -result {}

test settle-8 {a run that has not settled in the longest window fails} -body {
    ::ogsp::char::settle_again $pg $typical [settle_task $::ogsp::char::maxStretch] $settleMeasures
} -returnCodes error -result {ogsp_pg_1: an output has not settled within a window 8 times the usual length}

test settle-5 {a window at its longest is not stretched again} -body {
    ::ogsp::char::longer $pg $::ogsp::char::maxStretch
} -returnCodes error -result {ogsp_pg_1: an output has not settled within a window 8 times the usual length}

# ---- measured results ----------------------------------------------------------

proc state_runs {levels} {
    set runs {}
    foreach {g p} $levels {
        lappend runs [dict create supply 2e-10 level_g_n $g level_p_n $p]
    }
    return $runs
}

test leakage-1 {leakage states follow the input order and give the mean} -body {
    set ::ogsp::char::store {}
    ::ogsp::char::leakage_done $pg $typical {} [state_runs {0 0 1.2 0 1.2 0 1.2 1.2}]
    list [lmap state [dict get $::ogsp::char::store typ_1p20V_25C ogsp_pg_1 leakage] {dict get $state when}] \
        [format %.4g [dict get $::ogsp::char::store typ_1p20V_25C ogsp_pg_1 cell_leakage]]
} -result {{!A_N&!B_N !A_N&B_N A_N&!B_N A_N&B_N} 240}

test leakage-2 {a DC output level against the function is refused} -body {
    ::ogsp::char::leakage_done $pg $typical {} [state_runs {0 0 1.2 0 1.2 1.2 1.2 1.2}]
} -returnCodes error -result {ogsp_pg_1: P_N sits at 1.2 V when A_N&!B_N, but its function gives 0}

test leakage-3 {a level just inside the margin passes, just past it fails} -body {
    set inside [expr {1.2 * 0.99 * $::ogsp::char::settled}]
    set outside [expr {1.2 * 1.01 * $::ogsp::char::settled}]
    list [catch {::ogsp::char::leakage_done $pg $typical {} [state_runs [list $inside 0 1.2 0 1.2 0 1.2 1.2]]}] \
        [catch {::ogsp::char::leakage_done $pg $typical {} [state_runs [list $outside 0 1.2 0 1.2 0 1.2 1.2]]}]
} -result {0 1}

test leakage-4 {a supply current that is not positive is refused} -body {
    set runs [state_runs {0 0 1.2 0 1.2 0 1.2 1.2}]
    lset runs 2 [dict replace [lindex $runs 2] supply 0.0]
    ::ogsp::char::leakage_done $pg $typical {} $runs
} -returnCodes error -result {ogsp_pg_1: supply current is 0.0 A when A_N&!B_N}

set prepared [dict merge $pg {prepared "" netlistPorts {G_N P_N A_N B_N VDD VSS}}]

# Final output levels of the four A_N pin runs: rise with B_N 0 and 1, then fall.
proc pin_measures {charges {finals {1.2 0 1.2 1.2 0 0 1.2 0}}} {
    set measures {}
    foreach charge $charges {g p} $finals {
        lappend measures [dict create input_charge $charge final_g_n $g final_p_n $p]
    }
    return $measures
}

test pin-1 {rise and fall capacitance from the charge through the input} -body {
    set ::ogsp::char::store {}
    set job [::ogsp::char::pin_job $prepared $typical work A_N]
    ::ogsp::char::pin_done $prepared $typical work A_N $job \
        [pin_measures {-6e-15 -8e-15 9e-15 9e-15}]
    lmap value [dict values [dict get $::ogsp::char::store typ_1p20V_25C ogsp_pg_1 pins A_N]] {format %.4g $value}
} -result {0.005833 0.0075 0.006667}

test pin-2 {charge of the wrong sign is refused} -body {
    set job [::ogsp::char::pin_job $prepared $typical work A_N]
    ::ogsp::char::pin_done $prepared $typical work A_N $job \
        [pin_measures {1e-15 -8e-15 9e-15 9e-15}]
} -returnCodes error -result {ogsp_pg_1: input A_N draws charge of the wrong sign (-1e-15 C) on a rise edge}

test pin-3 {an output off its final rail asks for a longer window for that run alone} -body {
    set job [::ogsp::char::pin_job $prepared $typical work A_N]
    set more [::ogsp::char::pin_done $prepared $typical work A_N $job \
        [pin_measures {-6e-15 -8e-15 9e-15 9e-15} {1.2 0 1.2 1.2 0 0 1.1 0}]]
    set again [lindex $more 0]
    set first [dict get [lindex [dict get [lindex [dict get $job groups] 1] runs] 1] stop]
    set second [dict get [lindex [dict get [lindex [dict get $again groups] 1] runs] 1] stop]
    list [llength $more] [dict get $again runs] [expr {$second > $first}] \
        [lmap group [dict get $again groups] {llength [::ogsp::char::unmeasured $group]}]
} -result {1 1 1 {0 1}}

# ---- netlists ------------------------------------------------------------------

test netlist-1 {M devices become kit subcircuit calls and .end is dropped} -body {
    lassign [::ogsp::char::read_netlist [file join $cases ogsp_cm2_1.spice] ogsp_cm2_1] text ports
    list $ports [regexp -line {^XMN0 merge G_N} $text] [regexp -line {^M} $text] \
        [regexp -nocase -line {^\.end$} $text]
} -result {{GG_N GP_N G_N P_N GPREV_N PPREV_N VDD VSS} 1 0 0}

test netlist-2 {continuation lines and parameters after the ports} -setup {
    set path [makeFile ".subckt cell Y A VDD VSS params: k=1\nM1 Y A VSS VSS\n+ sg13_lv_nmos w=1u l=0.13u\nR1 Y A 1k\n.ends\n" cont.spice]
} -body {
    lassign [::ogsp::char::read_netlist $path cell] text ports
    list $ports [lindex [split $text \n] 1] [lindex [split $text \n] 3]
} -cleanup {
    removeFile cont.spice
} -result {{Y A VDD VSS} {XM1 Y A VSS VSS} {R1 Y A 1k}}

test netlist-3 {a scaled netlist is refused} -setup {
    set path [makeFile ".option scale=1e-6\n.subckt cell Y A VDD VSS\n.ends\n" scaled.spice]
} -body {
    ::ogsp::char::read_netlist $path cell
} -cleanup {
    removeFile scaled.spice
} -returnCodes error -match glob -result {*sets .option scale*}

test netlist-4 {a netlist without the cell is refused} -body {
    ::ogsp::char::read_netlist [file join $cases ogsp_pg_1.spice] ogsp_cm2_1
} -returnCodes error -match glob -result {*holds no .subckt ogsp_cm2_1}

test rails-1 {a port that is neither pin nor rail is refused} -body {
    ::ogsp::char::rails {name c inputs A outputs Y ports {Y A EN VDD VSS}}
} -returnCodes error -result {c: port EN is neither a pin nor a rail}

# ---- internal nodes --------------------------------------------------------------

# Full adder leakage runs in state order, nodes half, sum and carry at their
# functions' rails unless a level is given for the first state
proc fa_state_runs {{half 0}} {
    set runs {}
    foreach state [::ogsp::char::states {A B CI}] {
        set values [dict create supply 5e-10]
        dict set values level_s_n [expr {1.2 * ![::ogsp::liberty::evaluate [::ogsp::liberty::parse {A ^ B ^ CI}] $state]}]
        dict set values level_co_n [expr {1.2 * ![::ogsp::liberty::evaluate [::ogsp::liberty::parse {(A & B) | (A & CI) | (B & CI)}] $state]}]
        foreach {node function} [dict get $::fa nodes] {
            dict set values node_$node [expr {1.2 * [::ogsp::liberty::evaluate [::ogsp::liberty::parse $function] $state]}]
        }
        lappend runs $values
    }
    lset runs 0 [dict replace [lindex $runs 0] node_half $half]
    return $runs
}

test nodes-1 {internal nodes at their rails pass the leakage states} -body {
    set ::ogsp::char::store {}
    ::ogsp::char::leakage_done $fa $typical {} [fa_state_runs]
    llength [dict get $::ogsp::char::store typ_1p20V_25C ogsp_fa_1 leakage]
} -result 8

test nodes-2 {a node just inside the margin passes, just past it fails} -body {
    set inside [expr {1.2 * 0.99 * $::ogsp::char::settled}]
    set outside [expr {1.2 * 1.01 * $::ogsp::char::settled}]
    list [catch {::ogsp::char::leakage_done $fa $typical {} [fa_state_runs $inside]}] \
        [catch {::ogsp::char::leakage_done $fa $typical {} [fa_state_runs $outside]} message] $message
} -result {0 1 {ogsp_fa_1: internal node half sits at 0.02424 V when !A&!B&!CI, but its function gives 0}}

test nodes-3 {a node that is not a net of the netlist is refused} -body {
    ::ogsp::char::check_nodes [dict merge $fa {prepared "Xn0 sum half ci_n VSS sg13_lv_nmos\nXn1 half A b_n VSS sg13_lv_nmos"}]
} -returnCodes error -result {ogsp_fa_1: internal node carry is not a net of its netlist}

test nodes-4 {a node function over a name that is not an input is refused} -body {
    ::ogsp::char::check_nodes [dict merge $fa {nodes {half {A ^ D}}}]
} -returnCodes error -result {ogsp_fa_1: function of internal node half uses D, which is not an input}

test nodes-5 {a garbled node function is refused} -body {
    ::ogsp::char::check_nodes [dict merge $fa {nodes {half {A ^ (B}}}]
} -returnCodes error -result {ogsp_fa_1: internal node half: function 'A ^ (B': missing ')'}

# One arc run of A rising with B and CI low: half and sum rise, carry stays low
proc fa_arc_run {halfStart halfEnd} {
    dict create delay 1e-10 transition 5e-11 charge -1e-13 current_start -1e-10 \
        level_start 1.2 level_end 0.0 \
        node_start_half $halfStart node_end_half $halfEnd \
        node_start_sum 0.0 node_end_sum 1.2 node_start_carry 0.0 node_end_carry 0.0
}

set faRun {levels {A {0 1} B {0 0} CI {0 0}} stop 1.0 step 0.001 slew 0.1}
set faArc [find_arc [::ogsp::char::arcs $fa] A S_N]

test nodes-6 {a node that has not reached its rail by the window end asks for a longer window} -body {
    set group [dict create outEdge fall]
    list [::ogsp::char::run_unsettled $fa 1.2 $group $faRun [fa_arc_run 0.0 1.2]] \
        [::ogsp::char::run_unsettled $fa 1.2 $group $faRun \
            [fa_arc_run 0.0 [expr {1.2 * (1 - 1.01 * $::ogsp::char::settled)}]]] \
        [::ogsp::char::run_unsettled $fa 1.2 $group $faRun \
            [fa_arc_run 0.0 [expr {1.2 * (1 - 0.99 * $::ogsp::char::settled)}]]]
} -result {0 1 0}

test nodes-7 {a node off its rail at the start of a run is refused} -body {
    ::ogsp::char::check_arc_nodes $fa $typical $faArc $faRun [fa_arc_run 0.6 1.2]
} -returnCodes error -result {ogsp_fa_1: internal node half starts at 0.6 V, but its function gives 0, in a run of A_to_S_N from !A&!B&!CI}

test nodes-8 {deck lines probe each node inside the cell} -body {
    set lines [::ogsp::char::measure_lines arc {input A output S_N edge rise outEdge fall} 1.2 {half sum}]
    list [llength [lsearch -all $lines {*v(xcell.half)*}]] [llength [lsearch -all $lines {*v(xcell.sum)*}]] \
        [::ogsp::char::measures arc $fa]
} -result {2 2 {level_end delay transition charge current_start level_start node_start_half node_start_sum node_start_carry node_end_half node_end_sum node_end_carry}}

# ---- writers -------------------------------------------------------------------

proc table {base} {
    set rows {}
    for {set row 0} {$row < 7} {incr row} {
        set values {}
        for {set column 0} {$column < 7} {incr column} {
            lappend values [expr {$base + 0.01 * $row + 0.001 * $column}]
        }
        lappend rows $values
    }
    return $rows
}

proc synthetic_results {} {
    global pg typical
    set arcs {}
    foreach {input output} {A_N G_N B_N G_N A_N P_N B_N P_N} base {0.1 0.2 0.3 0.4} {
        lappend arcs [dict create related_pin $input pin $output sense positive_unate \
            cell_rise [table $base] cell_fall [table [expr {$base + 0.05}]] \
            rise_transition [table 0.02] fall_transition [table 0.03] \
            rise_power [table 0.003] fall_power [table 0.016]]
    }
    set entry [dict merge $pg [dict create \
        leakage {{when !A_N&!B_N value 287.5} {when !A_N&B_N value 236.1} {when A_N&!B_N value 203.7} {when A_N&B_N value 203.5}} \
        cell_leakage 232.7 \
        pins {A_N {rise_capacitance 0.0065 fall_capacitance 0.0066 capacitance 0.00655} B_N {rise_capacitance 0.0064 fall_capacitance 0.0065 capacitance 0.00645}} \
        arcs $arcs slews $::ogsp::char::slews loads $::ogsp::char::loads]]
    return [dict create corner $typical order ogsp_pg_1 cells [dict create ogsp_pg_1 $entry]]
}

test liberty-1 {the library header carries the corner and the kit's grid} -setup {
    set path [file join [temporaryDirectory] one.lib]
} -body {
    ::ogsp::liberty::write $path $typical [synthetic_results]
    set text [::ogsp::spice::read_text $path]
    list [regexp -line {^library \(ogsparse_typ_1p20V_25C\) \{$} $text] \
        [regexp {nom_voltage : 1.2;} $text] \
        [regexp {slew_derate_from_library : 1;} $text] \
        [regexp {index_1 \("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074"\);} $text] \
        [regexp {index_2 \("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3"\);} $text] \
        [regexp -all {timing \(\)} $text] [regexp -all {internal_power \(\)} $text] \
        [regexp -all {leakage_power \(\)} $text] [regexp {function : "A_N \| B_N";} $text]
} -cleanup {
    file delete $path
} -result {1 1 1 1 1 4 4 4 1}

test liberty-2 {the same results give byte-identical files} -setup {
    set first [file join [temporaryDirectory] first.lib]
    set second [file join [temporaryDirectory] second.lib]
} -body {
    ::ogsp::liberty::write $first $typical [synthetic_results]
    ::ogsp::liberty::write $second $typical [synthetic_results]
    string equal [::ogsp::spice::read_text $first] [::ogsp::spice::read_text $second]
} -cleanup {
    file delete $first $second
} -result 1

test liberty-3 {tables hold seven rows of seven values in braces balance} -setup {
    set path [file join [temporaryDirectory] rows.lib]
} -body {
    ::ogsp::liberty::write $path $typical [synthetic_results]
    set text [::ogsp::spice::read_text $path]
    regexp {cell_rise \(TIMING_DELAY_7x7ds1\) \{.*?values \( \\\n(.*?)\);} $text -> rows
    list [llength [regexp -all -inline {"[^"]*"} $rows]] \
        [llength [split [lindex [regexp -all -inline {"[^"]*"} $rows] 3] ,]] \
        [expr {[regexp -all {\{} $text] == [regexp -all {\}} $text]}]
} -cleanup {
    file delete $path
} -result {7 7 1}

test liberty-4 {a non-unate arc writes one timing and power group per condition and one over all} -setup {
    set path [file join [temporaryDirectory] conditions.lib]
} -body {
    set results [synthetic_results]
    set arcs [dict get $results cells ogsp_pg_1 arcs]
    set arc [lindex $arcs 0]
    set conditions {}
    foreach sense {positive_unate negative_unate} when {!B_N B_N} base {0.5 0.6} {
        lappend conditions [dict create sense $sense when $when \
            cell_rise [table $base] cell_fall [table $base] rise_transition [table 0.02] \
            fall_transition [table 0.03] rise_power [table 0.003] fall_power [table 0.016]]
    }
    lset arcs 0 [dict replace $arc sense non_unate conditions $conditions]
    dict set results cells ogsp_pg_1 arcs $arcs
    ::ogsp::liberty::write $path $typical $results
    set text [::ogsp::spice::read_text $path]
    list [regexp -all {timing \(\)} $text] [regexp -all {internal_power \(\)} $text] \
        [regexp -all {when : "!B_N";} $text] [regexp -all {when : "B_N";} $text] \
        [regexp {timing_sense : positive_unate;\s+timing_type : combinational;\s+when : "!B_N";} $text] \
        [regexp {timing_sense : non_unate;\s+timing_type : combinational;\s+cell_rise} $text]
} -cleanup {
    file delete $path
} -result {6 6 2 2 1 1}

test verilog-1 {the model takes the middle table point and the port order} -setup {
    set path [file join [temporaryDirectory] ogsp_pg_1.v]
} -body {
    ::ogsp::verilog::write $path $pg [synthetic_results]
    set text [::ogsp::spice::read_text $path]
    list [regexp {`timescale 1ns/1ps} $text] \
        [regexp {module ogsp_pg_1 \(G_N, P_N, A_N, B_N\);} $text] \
        [regexp {assign G_N = A_N \| B_N;} $text] \
        [regexp {\(A_N => G_N\) = \(0.133, 0.183\);} $text] \
        [regexp {\(B_N => P_N\) = \(0.433, 0.483\);} $text]
} -cleanup {
    file delete $path
} -result {1 1 1 1 1}

test verilog-2 {a non-unate arc uses a full path} -setup {
    set path [file join [temporaryDirectory] x.v]
} -body {
    set results [synthetic_results]
    set cell [dict get $results cells ogsp_pg_1]
    set arcs [dict get $cell arcs]
    lset arcs 0 [dict replace [lindex $arcs 0] sense non_unate]
    dict set results cells ogsp_pg_1 arcs $arcs
    ::ogsp::verilog::write $path ogsp_pg_1 $results
    regexp {\(A_N \*> G_N\) = \(0.133, 0.183\);} [::ogsp::spice::read_text $path]
} -cleanup {
    file delete $path
} -result 1

# ---- limits of the session code -------------------------------------------------

test drain-1 {the preflight drain current limits} -body {
    lmap current {0.99e-5 1.01e-5 0.99e-2 1.01e-2} {
        catch {::ogsp::spice::check_drain $current nokit}
    }
} -result {1 0 0 1}

test drain-2 {a drain current off the limits names the kit root} -body {
    ::ogsp::spice::check_drain 2e-6 /x/nokit
} -returnCodes error -result {ngspice could not load the IHP models from PDK_ROOT=/x/nokit: an on nmos draws 2e-6 A}

test workers-1 {one worker is the least a pool takes} -body {
    list [::ogsp::char::pool {} 1] [catch {::ogsp::char::pool {} 0}]
} -result {{} 1}

test workers-2 {a task without transients still reaches its done command} -body {
    set info [dict merge $pg {prepared "" netlistPorts {G_N P_N A_N B_N VDD VSS}}]
    set ::emptyDone none
    set task [::ogsp::char::job $info $typical [file join [temporaryDirectory] empty] empty "no runs" \
        [list [dict create kind state runs {}]] [list apply {{task measures} {
            set ::emptyDone [llength $measures]
            return {}
        }}]]
    list [::ogsp::char::pool [list $task] 1] $::emptyDone
} -result {{} 0}

# ---- runs measured before --------------------------------------------------------

# a task of two groups over runs named r1 to r5, r2 and r4 measured before
proc known_task {} {
    return [dict create label "known test" groups [list \
        [dict create runs {r1 r2 r3} known {{} {delay 2} {}}] \
        [dict create runs {r4 r5} known {{delay 4} {}}]]]
}

test known-1 {only the runs not measured before are simulated} -body {
    lmap group [dict get [known_task] groups] {::ogsp::char::unmeasured $group}
} -result {{r1 r3} r5}

test known-2 {the known and the simulated measures join in run order} -body {
    ::ogsp::char::join_known [known_task] {{delay 1} {delay 3} {delay 5}}
} -result {{delay 1} {delay 2} {delay 3} {delay 4} {delay 5}}

test known-3 {a task whose runs were all measured before takes its known measures} -body {
    set task [dict create label all groups [list [dict create runs {r1 r2} known {{delay 1} {delay 2}}]]]
    list [::ogsp::char::unmeasured [lindex [dict get $task groups] 0]] [::ogsp::char::join_known $task {}]
} -result {{} {{delay 1} {delay 2}}}

test known-4 {too few or too many simulated measures fail} -body {
    list [catch {::ogsp::char::join_known [known_task] {{delay 1} {delay 3}}} one] $one \
        [catch {::ogsp::char::join_known [known_task] {{delay 1} {delay 3} {delay 5} {delay 6}}} two] $two
} -result {1 {known test: its jobs measured 2 runs, too few for its groups} 1 {known test: its jobs measured 4 runs, but 3 were to be simulated}}

test known-5 {a known list of another length than the runs fails} -body {
    ::ogsp::char::unmeasured [dict create runs {r1 r2 r3} known {{} {delay 2}}]
} -returnCodes error -result {a group holds 3 runs but 2 known measures}

test known-6 {earlier measures are found by their run and no other} -body {
    set measured [::ogsp::char::measured_runs [list [dict create runs {r2 r4}]] {{delay 2} {delay 4}}]
    ::ogsp::char::known_runs {r1 r2 r3 r4} $measured
} -result {{} {delay 2} {} {delay 4}}

test known-7 {a task cut into jobs holds only the runs still to be simulated} -body {
    set info [dict merge $pg {prepared "" netlistPorts {G_N P_N A_N B_N VDD VSS}}]
    set levels {A_N {0 0} B_N {0 0}}
    set runs [lmap slew {0.1 0.2 0.3} {::ogsp::char::run $info $slew {} $levels}]
    set task [::ogsp::char::job $info $typical [file join [temporaryDirectory] known] known "known" \
        [list [dict create kind state runs $runs known [list {} {supply 1} {}]]] {}]
    set jobs [::ogsp::char::split_task $task]
    list [llength $jobs] [dict get [lindex $jobs 0] runs] \
        [regexp -all {let run = run \+ 1} [dict get [lindex $jobs 0] deck]]
} -result {1 2 2}

test leakage-5 {a small positive supply current is accepted} -body {
    set runs [state_runs {0 0 1.2 0 1.2 0 1.2 1.2}]
    lset runs 2 [dict replace [lindex $runs 2] supply 1e-15]
    ::ogsp::char::leakage_done $pg $typical {} $runs
} -result {}

cleanupTests
