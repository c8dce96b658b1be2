# ------------------------------------------------------------------------------
# driver.test : input edges taken from the kit's buffer
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {spice driver characterise arcs decks jobs tables liberty verilog} {
    source [file join $testRoot lib $part.tcl]
}
set cases [file join $testRoot tests cases]
set typical {name typ_1p20V_25C process tt section mos_tt vdd 1.20 temp 25}
set slow {name slow_1p08V_125C process ss section mos_ss vdd 1.08 temp 125}

testConstraint kit [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]}]
testConstraint signoff [expr {[auto_execok signoff] ne ""}]
testConstraint sta [expr {[auto_execok sta] ne ""}]

proc work {name} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# The buffer as signoff extract writes it from the kit's layout
proc buffer_netlist {} {
    global testRoot
    set folder [file join [tcltest::temporaryDirectory] extracted]
    set netlist [file join $folder sg13g2_buf_1.spice]
    if {![file exists $netlist]} {
        set here [pwd]
        cd $testRoot
        set status [catch {exec signoff extract signoff/kitref.toml sg13g2_buf_1 --to $folder 2>@1} message]
        cd $here
        if {$status} {
            error "signoff extract: $message"
        }
    }
    return $netlist
}

proc recorded {corner} {
    global recorded
    set name [dict get $corner name]
    if {![info exists recorded($name)]} {
        set recorded($name) [::ogsp::driver::record [buffer_netlist] $corner [work record_$name]]
    }
    return $recorded($name)
}

# ---- recording -----------------------------------------------------------------

test record-1 {a missing buffer netlist is refused} -body {
    ::ogsp::driver::record [file join $cases no_such_buffer.spice] $typical [work record1]
} -returnCodes error -match glob -result {sg13g2_buf_1: cannot read netlist *no_such_buffer.spice}

test record-2 {a garbled buffer netlist fails in ngspice} -constraints kit -body {
    catch {::ogsp::driver::record [file join $cases driver_garbled_buf_1.spice] $typical [work record2]} message
    string match {ngspice*} $message
} -result 1

test record-3 {a netlist whose buffer has other ports is refused} -body {
    ::ogsp::driver::record [file join $cases driver_ports_buf_1.spice] $typical [work record3]
} -returnCodes error -match glob -result {*sg13g2_buf_1 has ports X A VDD VSS Z, not A, X, VDD and VSS}

test record-4 {a folder in place of the netlist is refused} -body {
    ::ogsp::driver::record $cases $typical [work record4]
} -returnCodes error -match glob -result {sg13g2_buf_1: cannot read netlist *}

test record-5 {each recorded edge runs from share 0 to 1 and rises strictly} -constraints {kit signoff} -body {
    set found {}
    foreach corner [list $typical $slow] {
        set edges [recorded $corner]
        set shares [dict get $edges shares]
        foreach which {rise fall} {
            set times [dict get $edges $which]
            set rising 1
            for {set index 1} {$index < [llength $times]} {incr index} {
                if {[lindex $times $index] <= [lindex $times $index-1]
                        || [lindex $shares $index] <= [lindex $shares $index-1]} {
                    set rising 0
                }
            }
            lappend found [lindex $shares 0] [lindex $shares end] [lindex $times 0] $rising
        }
    }
    set found
} -result {0 1 0.0 1 0 1 0.0 1 0 1 0.0 1 0 1 0.0 1}

test record-6 {the buffer's falling edge ends sooner than its rising one} -constraints {kit signoff} -body {
    set edges [recorded $typical]
    set shares [dict get $edges shares]
    set middle [lsearch -real $shares 0.5]
    set late [lsearch -real $shares 0.98]
    lmap which {rise fall} {
        format %.1f [expr {[lindex [dict get $edges $which] $late] - [lindex [dict get $edges $which] $middle]}]
    }
} -result {1.6 1.4}

# ---- scaling -------------------------------------------------------------------

test scale-1 {each scaled edge's 20 to 80% time is its index} -constraints {kit signoff} -body {
    set edges [recorded $typical]
    set off {}
    foreach which {rise fall} {
        foreach slew {0.0186 2.5074} {
            set measured [::ogsp::driver::transition [::ogsp::driver::scaled $edges $which $slew]]
            if {abs($measured / $slew - 1) > 0.001} {
                lappend off "$which at $slew ns: $measured"
            }
        }
    }
    set off
} -result {}

# The deck's own source, run in ngspice at the smallest and the largest index
test scale-2 {the deck's input source keeps the index's 20 to 80% time} -constraints {kit signoff} -body {
    set edges [recorded $typical]
    set folder [work scale2]
    set lines [list "* driver edge" "Vin_A A 0 pwl(0 0 1e-9 0)" "R1 A 0 1meg" ".control" "set num_threads=1"]
    set number 0
    foreach slew {0.0186 2.5074} {
        foreach {levels edge} {{0 1} rise {1 0} fall} {
            lassign [expr {$edge eq "rise" ? {0.24 0.96} : {0.96 0.24}}] first last
            set points [::ogsp::char::input_points A $edges [dict create slew $slew levels [list A $levels]] 1.2]
            lappend lines "alter @vin_a\[pwl\] = \[ [join $points { }] \]" \
                "tran 1e-13 [expr {$slew * 6e-9}] 0 1e-13" "echo $::ogsp::spice::runMark $number" \
                "meas tran edge trig v(a) val=$first $edge=1 targ v(a) val=$last $edge=1" "destroy all"
            incr number
        }
    }
    lappend lines "echo $::ogsp::spice::endMark" ".endc" ".end" ""
    ::ogsp::spice::prepare $folder [join $lines \n] {}
    set measures [::ogsp::spice::run $folder 4 edge]
    lmap values $measures slew {0.0186 0.0186 2.5074 2.5074} {
        expr {abs([dict get $values edge] * 1e9 / $slew - 1) < 0.001}
    }
} -result {1 1 1 1}

# ---- checks --------------------------------------------------------------------

test check-1 {an edge that does not start at share 0 is refused} -body {
    ::ogsp::driver::check_edge {0.01 0.5 1} {0 1 2} "an edge"
} -returnCodes error -result {an edge does not run from share 0 at time 0 to share 1}

test check-2 {an edge that stops short of share 1 is refused} -body {
    ::ogsp::driver::check_edge {0 0.5 0.99} {0 1 2} "an edge"
} -returnCodes error -result {an edge does not run from share 0 at time 0 to share 1}

test check-3 {an edge whose times stall is refused} -body {
    ::ogsp::driver::check_edge {0 0.5 1} {0 1 1} "an edge"
} -returnCodes error -result {an edge does not rise strictly}

test check-4 {a corner without driver edges is refused} -body {
    ::ogsp::char::edges $typical
} -returnCodes error -result {corner typ_1p20V_25C has no driver edges}

test samples-1 {a garbled wrdata line is refused} -body {
    set path [file join [work samples1] edge.txt]
    ::ogsp::spice::write_text $path "0 0\n1e-12 0.1 7\n"
    ::ogsp::driver::samples $path
} -returnCodes error -match glob -result {*edge.txt line 2 is not a time and a voltage: '1e-12 0.1 7'}

test samples-2 {a missing wrdata file is refused} -body {
    ::ogsp::driver::samples [file join [work samples2] edge.txt]
} -returnCodes error -match glob -result {ngspice wrote no *edge.txt}

test normalise-1 {an edge that falls back on its way is refused} -body {
    set points {}
    foreach time {0 1 2 3 4 5 6 7} share {-0.01 0.2 0.6 0.55 0.8 0.99 0.99995 1.0} {
        lappend points $time $share
    }
    ::ogsp::driver::normalise $points "an edge"
} -returnCodes error -result {an edge falls back at 3 s}

test normalise-2 {an edge that never comes close to its rail is refused} -body {
    set points {}
    foreach time {0 1 2 3} share {-0.01 0.2 0.6 0.99} {
        lappend points $time $share
    }
    ::ogsp::driver::normalise $points "an edge"
} -returnCodes error -result {an edge never comes within 1e-4 of its rail}

test normalise-3 {a straight edge gives its own shape back} -body {
    set points {}
    for {set step -1} {$step <= 11} {incr step} {
        lappend points $step [expr {min(1.0, max(0.0, $step / 10.0))}]
    }
    set times [::ogsp::driver::normalise $points "an edge"]
    list [format %.4f [lindex $times end]] [format %.4f [lindex $times [lsearch -real $::ogsp::driver::shares 0.5]]]
} -result {1.6665 0.8333}

# ---- Liberty -------------------------------------------------------------------

test liberty-1 {the written library names both edges on every input and OpenSTA reads it quietly} -constraints {kit signoff sta} -setup {
    set path [file join [work liberty1] edges.lib]
} -body {
    set corner [dict replace $typical edges [recorded $typical]]
    set table [lrepeat 7 [lrepeat 7 0.1]]
    set arc [dict create related_pin A pin Y sense negative_unate cell_rise $table cell_fall $table \
        rise_transition $table fall_transition $table rise_power $table fall_power $table]
    set cell [dict create name ogsp_test_inv footprint inv area 3.0 inputs A outputs Y function {Y !A} \
        ports {Y A VDD VSS} slews $::ogsp::char::slews loads $::ogsp::char::loads \
        leakage {{when !A value 40} {when A value 50}} cell_leakage 45 \
        pins {A {rise_capacitance 0.002 fall_capacitance 0.002 capacitance 0.002}} arcs [list $arc]]
    ::ogsp::liberty::write $path $corner [dict create corner $corner order ogsp_test_inv \
        cells [dict create ogsp_test_inv $cell]]
    set text [::ogsp::spice::read_text $path]
    set script [file join [file dirname $path] read.tcl]
    ::ogsp::spice::write_text $script "read_liberty $path\nexit\n"
    lassign [run_command sta -no_splash -exit $script] code output
    list $code [string trim $output] [regexp -all {normalized_driver_waveform \(driver_waveform_template\)} $text] \
        [regexp {driver_waveform_rise : "sg13g2_buf_1_rise";} $text] \
        [regexp {driver_waveform_fall : "sg13g2_buf_1_fall";} $text] \
        [regexp {lu_table_template \(driver_waveform_template\) \{\s+variable_1 : input_net_transition;\s+variable_2 : normalized_voltage;} $text]
} -result {0 {} 2 1 1 1}

foreach item [glob -nocomplain -directory [tcltest::temporaryDirectory] *] {
    file delete -force $item
}
cleanupTests
