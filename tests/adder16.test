# ------------------------------------------------------------------------------
# adder16.test : netlist generator of the sparse-tree adder
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set generator [file join $testRoot blocks adder16 adder16.tcl]

# Instances of each cell, counted from the netlist body
proc cell_counts {path} {
    set counts {}
    foreach line [split [tcltest::viewFile $path] \n] {
        if {[regexp {^\s+((?:ogsp|sg13g2)_\w+)\s+\w+\s+\(} $line -> cell]} {
            dict incr counts $cell
        }
    }
    return [lsort -stride 2 $counts]
}

# Instances of each role, read from the instance names
proc role_counts {path} {
    set counts {}
    foreach line [split [tcltest::viewFile $path] \n] {
        if {![regexp {^\s+\w+\s+(\w+)\s+\(} $line -> name]} {
            continue
        }
        foreach {role pattern} {
            input_latch  {^input_latch_[xyz]_\d+$}
            compressor   {^compressor_\d+$}
            core_latch   {^core_latch_(s|co)_\d+$}
            tie_high     {^tie_high$}
            pg           {^pg_\d+$}
            half_sum     {^half_sum_\d+$}
            merge        {^merge_\d+_\d+$}
            csum         {^csum_\d+_c0_1_o21ai$}
            select       {^select_\d+$}
            low_sum      {^low_sum_\d+$}
            output_latch {^output_latch_\d+$}
        } {
            if {[regexp $pattern $name]} {
                dict incr counts $role
            }
        }
    }
    return [lsort -stride 2 $counts]
}

# A scratch project with the generator and the library's models
proc scratch_generator {} {
    global testRoot
    set copy [file join [tcltest::temporaryDirectory] generator[clock microseconds]]
    file mkdir [file join $copy blocks adder16] [file join $copy views]
    file copy [file join $testRoot blocks adder16 adder16.tcl] [file join $copy blocks adder16]
    file copy [file join $testRoot views verilog] [file join $copy views]
    return $copy
}

proc edit_file {path from to} {
    set text [tcltest::viewFile $path]
    if {[string first $from $text] < 0} {
        error "$path holds no '$from'"
    }
    set channel [open $path w]
    puts $channel [string map [list $from $to] $text]
    close $channel
}

# ---- widths --------------------------------------------------------------------

test adder16-committed "the committed netlist equals a fresh one" -body {
    set out [file join [tcltest::temporaryDirectory] adder16.v]
    lassign [run_command tclsh $generator -out $out] code text
    set same [expr {[tcltest::viewFile $out] eq \
        [tcltest::viewFile [file join $testRoot blocks adder16 adder16.v]]}]
    file delete $out
    list $code $text $same
} -result {0 {} 1}

test adder16-cells-16 "cells of the 16-bit adder" -body {
    set out [file join [tcltest::temporaryDirectory] adder16.v]
    run_command tclsh $generator -width 16 -out $out
    set counts [cell_counts $out]
    file delete $out
    set counts
} -result {ogsp_cm2_1 8 ogsp_cm2_2 3 ogsp_fa_1 16 ogsp_pg_1 15 ogsp_tgmux2_1 9 sg13g2_a21oi_1 7 sg13g2_dlhq_1 31 sg13g2_dllrq_1 64 sg13g2_inv_1 8 sg13g2_o21ai_1 7 sg13g2_tiehi 1 sg13g2_xnor2_1 17 sg13g2_xor2_1 23}

test adder16-roles-16 "roles of the 16-bit adder" -body {
    set out [file join [tcltest::temporaryDirectory] adder16.v]
    run_command tclsh $generator -width 16 -out $out
    set counts [role_counts $out]
    file delete $out
    set counts
} -result {compressor 16 core_latch 31 csum 4 half_sum 16 input_latch 48 low_sum 3 merge 11 output_latch 16 pg 15 select 9 tie_high 1}

test adder16-roles-library-16 "the compressor and select roles take the transmission-gate cells" -body {
    set out [file join [tcltest::temporaryDirectory] adder16.v]
    run_command tclsh $generator -width 16 -out $out
    set text [tcltest::viewFile $out]
    file delete $out
    list [regexp -line {^//   compressor     ogsp_fa_1\s+16$} $text] \
        [regexp -line {^//   select         ogsp_tgmux2_1\s+9$} $text] \
        [regexp -all {ogsp_fa_1 compressor_\d+ \(} $text] \
        [regexp -all {\.CO_N\(\)} $text] \
        [regexp {ogsp_fa_1 compressor_15 \(\.A\(x_q\[15\]\), \.B\(y_q\[15\]\), \.CI\(z_q\[15\]\), \.S_N\(s_n\[15\]\), \.CO_N\(\)\);} $text]
} -result {1 1 16 1 1}

test adder16-carry-nodes-16 {the nodes of C_N[3], C_N[7] and C_N[11] are ogsp_cm2_2} -body {
    set out [file join [tcltest::temporaryDirectory] adder16.v]
    run_command tclsh $generator -width 16 -out $out
    set nodes [regexp -all -inline -line {^\s+ogsp_cm2_2\s+(\w+)} [tcltest::viewFile $out]]
    file delete $out
    dict values $nodes
} -result {merge_3_0 merge_7_0 merge_11_0}

test adder16-cells-32 "cells of the 32-bit adder" -body {
    set out [file join [tcltest::temporaryDirectory] adder32.v]
    run_command tclsh $generator -width 32 -out $out
    set counts [cell_counts $out]
    set module [lindex [regexp -inline -line {^module \w+} [tcltest::viewFile $out]] 0]
    file delete $out
    list $module $counts
} -result {{module adder32} {ogsp_cm2_1 23 ogsp_cm2_2 7 ogsp_fa_1 32 ogsp_pg_1 31 ogsp_tgmux2_1 21 sg13g2_a21oi_1 15 sg13g2_dlhq_1 63 sg13g2_dllrq_1 128 sg13g2_inv_1 16 sg13g2_o21ai_1 15 sg13g2_tiehi 1 sg13g2_xnor2_1 37 sg13g2_xor2_1 47}}

test adder16-roles-32 "roles of the 32-bit adder" -body {
    set out [file join [tcltest::temporaryDirectory] adder32.v]
    run_command tclsh $generator -width 32 -out $out
    set counts [role_counts $out]
    file delete $out
    set counts
} -result {compressor 32 core_latch 63 csum 8 half_sum 32 input_latch 96 low_sum 7 merge 30 output_latch 32 pg 31 select 21 tie_high 1}

foreach {name width} {0 0 3 3 18 18 36 36 word sixteen} {
    test adder16-width-$name "width $width is refused with one line" -body {
        set out [file join [tcltest::temporaryDirectory] refused.v]
        lassign [run_command tclsh $generator -width $width -out $out] code text
        list $code $text [file exists $out]
    } -result [list 1 "adder16: width '$width' must be a multiple of 4 from 8 to 32" 0]
}

test adder16-width-32-highest "32, the largest width, is taken" -body {
    set out [file join [tcltest::temporaryDirectory] adder32.v]
    lassign [run_command tclsh $generator -width 32 -out $out] code text
    set made [file exists $out]
    file delete $out
    list $code $made
} -result {0 1}

test adder16-option "an unknown option is refused" -body {
    lassign [run_command tclsh $generator -bits 16] code text
    list $code $text
} -result {1 {adder16: unknown option -bits (known: -width, -out)}}

# ---- role table ----------------------------------------------------------------

test adder16-role-missing "a role without a cell is refused with one line" -body {
    set copy [scratch_generator]
    set script [file join $copy blocks adder16 adder16.tcl]
    edit_file $script "    select         ogsp_tgmux2_1\n" ""
    lassign [run_command tclsh $script] code text
    set made [file exists [file join $copy blocks adder16 adder16.v]]
    file delete -force $copy
    list $code $text $made
} -result {1 {adder16: the role table gives no cell for role select} 0}

test adder16-role-unbuilt "a library cell without a model is refused" -body {
    set copy [scratch_generator]
    set script [file join $copy blocks adder16 adder16.tcl]
    edit_file $script "half_sum       sg13g2_xor2_1" "half_sum       ogsp_xor2_1"
    lassign [run_command tclsh $script] code text
    set made [file exists [file join $copy blocks adder16 adder16.v]]
    file delete -force $copy
    list $code $text $made
} -result {1 {adder16: role half_sum names ogsp_xor2_1, which has no model in views/verilog} 0}

test adder16-role-unknown-cell "a cell that is in no library is refused" -body {
    set copy [scratch_generator]
    set script [file join $copy blocks adder16 adder16.tcl]
    edit_file $script "low_sum        sg13g2_xnor2_1" "low_sum        nokit_xnor2_1"
    lassign [run_command tclsh $script] code text
    set made [file exists [file join $copy blocks adder16 adder16.v]]
    file delete -force $copy
    list $code $text $made
} -result {1 {adder16: role low_sum names nokit_xnor2_1, which is neither a library cell nor a kit cell} 0}

test adder16-role-twice "a role named twice is refused" -body {
    set copy [scratch_generator]
    set script [file join $copy blocks adder16 adder16.tcl]
    edit_file $script "half_sum       sg13g2_xor2_1" "half_sum       sg13g2_xor2_1\n    low_sum        ogsp_cm2_1"
    lassign [run_command tclsh $script] code text
    file delete -force $copy
    list $code $text
} -result {1 {adder16: the role table names low_sum twice}}

cleanupTests
