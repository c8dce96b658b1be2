# ------------------------------------------------------------------------------
# characterise.test : characterisation against ngspice and the IHP models
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {spice driver characterise arcs decks jobs tables liberty verilog} {
    source [file join $testRoot lib $part.tcl]
}
set cases [file join $testRoot tests cases]
set typical {name typ_1p20V_25C process tt section mos_tt vdd 1.20 temp 25}
set workers 4

testConstraint kit [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]
    && [auto_execok signoff] ne ""}]

proc work {name} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# The kit buffer's typical edges, from the netlist that signoff extract
# writes, as views all takes them
proc driver_edges {corner} {
    global testRoot
    set folder [work driver]
    set here [pwd]
    cd $testRoot
    set status [catch {exec signoff extract signoff/kitref.toml sg13g2_buf_1 --to $folder 2>@1} message]
    cd $here
    if {$status} {
        error "signoff extract: $message"
    }
    return [::ogsp::driver::record [file join $folder sg13g2_buf_1.spice] $corner [file join $folder record]]
}
if {[testConstraint kit]} {
    dict set typical edges [driver_edges $typical]
}

# Runs a script on a reduced grid, so a test costs a few transients.
proc on_grid {slews loads middle script} {
    set saved [list $::ogsp::char::slews $::ogsp::char::loads $::ogsp::char::middle]
    set ::ogsp::char::slews $slews
    set ::ogsp::char::loads $loads
    set ::ogsp::char::middle $middle
    set status [catch {uplevel 1 $script} result options]
    lassign $saved ::ogsp::char::slews ::ogsp::char::loads ::ogsp::char::middle
    return -options $options $result
}

proc with_env {name value script} {
    set had [info exists ::env($name)]
    if {$had} {
        set old $::env($name)
    }
    set ::env($name) $value
    set status [catch {uplevel 1 $script} result options]
    if {$had} {
        set ::env($name) $old
    } else {
        unset ::env($name)
    }
    return -options $options $result
}

proc test_inverter {} {
    global cases
    return [dict create name ogsp_test_inv footprint inv inputs A outputs Y function {Y !A} \
        ports {Y A VDD VSS} area 3.0 netlist [file join $cases ogsp_test_inv.spice]]
}

proc table_value {results cell input output group} {
    foreach arc [dict get $results cells $cell arcs] {
        if {[dict get $arc related_pin] eq $input && [dict get $arc pin] eq $output} {
            return [lindex [dict get $arc $group] 0 0]
        }
    }
    error "no arc $input to $output"
}

# ---- preflight ---------------------------------------------------------------

test preflight-1 {the kit's models load and an on nmos conducts} -constraints kit -body {
    set current [::ogsp::spice::preflight [work preflight1]]
    expr {$current > 1e-5 && $current < 1e-2}
} -result 1

test preflight-2 {a wrong PDK_ROOT fails with one clear line} -constraints kit -body {
    set root [file join [tcltest::temporaryDirectory] nokit]
    with_env PDK_ROOT $root {
        catch {::ogsp::spice::preflight [work preflight2]} message
    }
    list [llength [split $message \n]] [string match "ngspice could not load the IHP models from PDK_ROOT=$root: *" $message]
} -result {1 1}

test preflight-3 {a kit without models fails with ngspice's first error} -constraints kit -body {
    set root [work nokit]
    file mkdir [file join $root ihp-sg13g2 libs.tech ngspice]
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] \
        [file join $root ihp-sg13g2 libs.tech ngspice]
    with_env PDK_ROOT $root {
        catch {::ogsp::spice::preflight [work preflight3]} message
    }
    list [llength [split $message \n]] \
        [string match "ngspice could not load the IHP models from PDK_ROOT=$root: *psp103.osdi*" $message]
} -result {1 1}

test preflight-4 {the machine's PDK=sky130A does not reach ngspice} -constraints kit -body {
    with_env PDK sky130A {
        set current [::ogsp::spice::preflight [work preflight4]]
        set command [::ogsp::spice::command here deck.sp]
    }
    list [expr {$current > 1e-5}] [expr {"PDK=ihp-sg13g2" in $command}] [expr {"OMP_NUM_THREADS=1" in $command}]
} -result {1 1 1}

# ---- sessions ----------------------------------------------------------------

test session-1 {a non-zero exit is an error} -constraints kit -body {
    set folder [work session1]
    ::ogsp::spice::prepare $folder "* broken\n.include nofile.spice\n.end\n" {}
    ::ogsp::spice::run $folder 1 value
} -returnCodes error -match glob -result {ngspice failed in *session1: *}

test session-2 {a failed job stops the pool and keeps its folder} -constraints kit -body {
    set info [dict merge [test_inverter] {prepared "* broken\n.include nofile.spice\n" netlistPorts {Y A VDD VSS}}]
    set task [::ogsp::char::leakage_job $info $typical [work session2]]
    set status [catch {::ogsp::char::pool [list $task] 2} message]
    set folder [dict get $task folder]
    list $status [lindex [split $message \n] 0] [file isdirectory $folder.tmp] [file exists $folder]
} -result {1 {1 characterisation job(s) failed} 1 0}

test session-4 {workers must be a whole number of at least one} -body {
    ::ogsp::char::pool {} 0
} -returnCodes error -result {workers must be a whole number of at least 1, not '0'}

# ---- hand calculation ----------------------------------------------------------

# The weak pull-up of the test inverter makes its output rise several times
# slower than its fall. Drawn from VDD on an output rise is the charge of the
# 0.3 pF load and the small own capacitance, so the supply energy must sit just
# above C x VDD^2 = 0.432 pJ, and the fall must draw almost nothing.
test hand-1 {inverter energy, edges and sense at a large load} -constraints kit -body {
    set results [on_grid {0.3294} {0.0648 0.3} 0 {
        ::ogsp::char::library [list [test_inverter]] $typical [work hand1] $workers
    }]
    set arc [lindex [dict get $results cells ogsp_test_inv arcs] 0]
    set load [expr {0.3 * 1.2 * 1.2}]
    set rise [lindex [dict get $arc rise_power] 0 1]
    set fall [lindex [dict get $arc fall_power] 0 1]
    set supply [expr {$rise + $load}]
    list [dict get $arc sense] [dict get $arc input_rise] [dict get $arc input_fall] \
        [expr {$supply / $load > 1.0 && $supply / $load < 1.1}] \
        [expr {$rise > 0 && abs($fall) < 0.02 * $load}] \
        [expr {[lindex [dict get $arc cell_rise] 0 1] > 3 * [lindex [dict get $arc cell_fall] 0 1]}] \
        [expr {[lindex [dict get $arc rise_transition] 0 1] > 3 * [lindex [dict get $arc fall_transition] 0 1]}]
} -result {negative_unate fall rise 1 1 1 1}

# ---- the kit's inverter --------------------------------------------------------

# The kit's own sg13g2_inv_1 netlist at the middle grid point, against the kit's
# Liberty: delay and transition within 10%, energy, pin capacitance and leakage
# within a factor 1.35. The kit's tables come from its own flow, so they are a
# cross-check and not the sign-off.
test kit-1 {sg13g2_inv_1 agrees with the kit's typical Liberty} -constraints kit -body {
    set netlist [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set cell [dict create name sg13g2_inv_1 footprint inv inputs A outputs Y function {Y !A} \
        ports {Y A VDD VSS} area 5.4432 netlist $netlist]
    set results [on_grid {0.3294} {0.0648} 0 {
        ::ogsp::char::library [list $cell] $typical [work kit1] $workers
    }]
    set kit {cell_rise 0.363301 rise_transition 0.310425 cell_fall 0.33725 fall_transition 0.257574}
    set misses {}
    dict for {group expected} $kit {
        set value [table_value $results sg13g2_inv_1 A Y $group]
        if {abs($value / $expected - 1) > 0.10} {
            lappend misses "$group $value against $expected"
        }
    }
    set energy [expr {[table_value $results sg13g2_inv_1 A Y rise_power] + [table_value $results sg13g2_inv_1 A Y fall_power]}]
    set others [list energy $energy [expr {0.00168889 + 0.00172062}] \
        capacitance [dict get $results cells sg13g2_inv_1 pins A capacitance] 0.00286745 \
        leakage_low [dict get [lindex [dict get $results cells sg13g2_inv_1 leakage] 0] value] 43.5374 \
        leakage_high [dict get [lindex [dict get $results cells sg13g2_inv_1 leakage] 1] value] 82.469]
    foreach {name value expected} $others {
        if {$value / $expected > 1.35 || $expected / $value > 1.35} {
            lappend misses "$name $value against $expected"
        }
    }
    set misses
} -result {}

# ---- side states ---------------------------------------------------------------

test cm2-1 {carry merge at one grid point: side states, tables and views} -constraints kit -body {
    set cell [dict create name ogsp_cm2_1 footprint ogsp_cm2 inputs {G_N P_N GPREV_N PPREV_N} \
        outputs {GG_N GP_N} function {GG_N {G_N & (P_N | GPREV_N)} GP_N {P_N | PPREV_N}} \
        ports {GG_N GP_N G_N P_N GPREV_N PPREV_N VDD VSS} area 12.0 \
        netlist [file join $cases ogsp_cm2_1.spice]]
    set results [on_grid {0.3294} {0.0648} 0 {
        ::ogsp::char::library [list $cell] $typical [work cm2] $workers
    }]
    set info [dict get $results cells ogsp_cm2_1]
    set arc [lindex [dict get $info arcs] 0]

    # the chosen side state is the slowest of the six tried
    set delays [dict get $arc select_rise]
    set chosen [::ogsp::char::slowest $delays]
    set candidates [dict get [lindex [::ogsp::char::arcs $cell] 0] candidates rise]
    set slowestSide [dict get [lindex $candidates $chosen] side]
    set delay [lindex [dict get $arc cell_rise] 0 0]

    set lib [file join [tcltest::temporaryDirectory] cm2.lib]
    ::ogsp::liberty::write $lib $typical $results
    set text [::ogsp::spice::read_text $lib]
    set model [file join [tcltest::temporaryDirectory] ogsp_cm2_1.v]
    ::ogsp::verilog::write $model $cell $results
    set verilog [::ogsp::spice::read_text $model]
    list [llength [dict get $info arcs]] [llength $delays] \
        [expr {$slowestSide eq [dict get $arc side_rise]}] \
        [expr {abs($delay - [lindex $delays $chosen]) < 1e-9}] \
        [llength [dict get $info leakage]] \
        [regexp -all {timing \(\)} $text] \
        [lsort -unique [lmap arc [dict get $info arcs] {dict get $arc sense}]] \
        [regexp -all {\) = \([0-9.]+, [0-9.]+\);} $verilog] \
        [regexp {assign GG_N += G_N & \(P_N \| GPREV_N\);} $verilog]
} -result {5 6 1 1 16 5 positive_unate 5 1}

# ---- non-unate arcs ------------------------------------------------------------

test xor-1 {the kit's exclusive or picks the slower input edge for each output edge} -constraints kit -body {
    set netlist [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set cell [dict create name sg13g2_xor2_1 footprint xor2 inputs {A B} outputs X \
        function {X {A ^ B}} ports {X A B VDD VSS} area 1.0 netlist $netlist]
    set results [on_grid {0.3294} {0.0648} 0 {
        ::ogsp::char::library [list $cell] $typical [work xor] $workers
    }]
    set arc [lindex [dict get $results cells sg13g2_xor2_1 arcs] 0]
    set picks {}
    foreach edge {rise fall} {
        set delays [dict get $arc select_$edge]
        set candidates [dict get [lindex [::ogsp::char::arcs $cell] 0] candidates $edge]
        set chosen [lindex $candidates [::ogsp::char::slowest $delays]]
        lappend picks [expr {[dict get $chosen edge] eq [dict get $arc input_$edge]}] \
            [expr {abs([lindex [dict get $arc cell_$edge] 0 0] - [tcl::mathfunc::max {*}$delays]) < 1e-4}]
    }
    set model [file join [tcltest::temporaryDirectory] xor.v]
    ::ogsp::verilog::write $model $cell $results
    list [dict get $arc sense] {*}$picks [regexp {\(A \*> X\)} [::ogsp::spice::read_text $model]]
} -result {non_unate 1 1 1 1 1}

# ---- determinism ---------------------------------------------------------------

test repeat-1 {two runs on one netlist write byte-identical Liberty} -constraints kit -body {
    set files {}
    foreach run {1 2} {
        set results [on_grid {0.0966 0.3294} {0.0648} 1 {
            ::ogsp::char::library [list [test_inverter]] $typical [work repeat$run] $workers
        }]
        set path [file join [tcltest::temporaryDirectory] repeat$run.lib]
        ::ogsp::liberty::write $path $typical $results
        lappend files [::ogsp::spice::read_text $path]
    }
    string equal {*}$files
} -result 1

# ---- jobs ------------------------------------------------------------------------

# Twelve transients an arc, once in one job and once cut into jobs of five
test split-1 {an arc cut into several jobs gives the tables of one job, number for number} -constraints kit -body {
    set cell [dict create name ogsp_pg_1 footprint ogsp_pg inputs {A_N B_N} outputs {G_N P_N} \
        function {G_N {A_N | B_N} P_N {A_N & B_N}} ports {G_N P_N A_N B_N VDD VSS} area 10.0 \
        netlist [file join $cases ogsp_pg_1.spice]]
    set tables {}
    set parts {}
    foreach size {49 5} {
        set saved $::ogsp::char::jobRuns
        set ::ogsp::char::jobRuns $size
        set status [catch {
            on_grid {0.0186 2.5074} {0.001 0.0648 0.3} 0 {
                ::ogsp::char::library [list $cell] $typical [work split$size] $workers
            }
        } results]
        set ::ogsp::char::jobRuns $saved
        if {$status} {
            error $results
        }
        lappend tables [dict get $results cells ogsp_pg_1 arcs]
        lappend parts [llength [lsearch -all -glob [lmap job [dict get $results jobs] {lindex $job 0}] "* arc A_N_to_G_N"]]
    }
    list {*}$parts [string equal {*}$tables]
} -result {1 3 1}

# The side states' middle and corner points are not run again in the sweeps;
# the second run takes every point from the sweeps, as before the reuse
test known-kit-1 {points measured in the side-state check give the sweeps' own tables} -constraints kit -body {
    set cell [dict create name ogsp_cm2_1 footprint ogsp_cm2 inputs {G_N P_N GPREV_N PPREV_N} \
        outputs {GG_N GP_N} function {GG_N {G_N & (P_N | GPREV_N)} GP_N {P_N | PPREV_N}} \
        ports {GG_N GP_N G_N P_N GPREV_N PPREV_N VDD VSS} area 12.0 \
        netlist [file join $cases ogsp_cm2_1.spice]]
    set tables {}
    set counts {}
    foreach reuse {1 0} {
        if {!$reuse} {
            rename ::ogsp::char::measured_runs ::ogsp::char::measured_runs_kept
            proc ::ogsp::char::measured_runs {groups measures} { return {} }
        }
        set status [catch {
            on_grid {0.0966 0.3294 1.0} {0.0648 0.3} 1 {
                ::ogsp::char::library [list $cell] $typical [work known$reuse] $workers
            }
        } results]
        if {!$reuse} {
            rename ::ogsp::char::measured_runs {}
            rename ::ogsp::char::measured_runs_kept ::ogsp::char::measured_runs
        }
        if {$status} {
            error $results
        }
        lappend tables [dict get $results cells ogsp_cm2_1 arcs]
        set count 0
        foreach job [dict get $results jobs] {
            incr count [lindex $job 2]
        }
        lappend counts $count
    }
    list [string equal {*}$tables] [expr {[lindex $counts 0] < [lindex $counts 1]}]
} -result {1 1}

# ---- window stretch --------------------------------------------------------------

test stretch-1 {a window too short for the output is doubled until it settles} -constraints kit -body {
    set cell [dict create name ogsp_pg_1 footprint ogsp_pg inputs {A_N B_N} outputs {G_N P_N} \
        function {G_N {A_N | B_N} P_N {A_N & B_N}} ports {G_N P_N A_N B_N VDD VSS} area 10.0 \
        netlist [file join $cases ogsp_pg_1.spice]]
    set usual [on_grid {0.3294} {0.3} 0 {
        ::ogsp::char::library [list $cell] $typical [work usual] $workers
    }]
    set saved [list $::ogsp::char::settleBase $::ogsp::char::settlePerPf]
    set ::ogsp::char::settleBase 0.05
    set ::ogsp::char::settlePerPf 2.0
    set status [catch {
        on_grid {0.3294} {0.3} 0 {
            ::ogsp::char::library [list $cell] $typical [work short] $workers
        }
    } stretched]
    lassign $saved ::ogsp::char::settleBase ::ogsp::char::settlePerPf
    set tries [llength [lsearch -all -glob [lmap job [dict get $stretched jobs] {lindex $job 0}] \
        "ogsp_pg_1 typ_1p20V_25C arc A_N_to_G_N*"]]
    set before [table_value $usual ogsp_pg_1 A_N G_N cell_rise]
    set after [table_value $stretched ogsp_pg_1 A_N G_N cell_rise]
    list $status [expr {$tries > 1}] [expr {abs($after - $before) < 0.0005}]
} -result {0 1 1}

foreach item [glob -nocomplain -directory [tcltest::temporaryDirectory] *] {
    file delete -force $item
}
cleanupTests
