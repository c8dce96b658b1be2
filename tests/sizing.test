# ------------------------------------------------------------------------------
# sizing.test : first-stage sizing choice
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testRoot lib sizing.tcl]

proc entry {pins arcs} {
    return [dict create name ogsp_test pins $pins arcs $arcs]
}

proc arc {rise fall} {
    return [dict create related_pin A pin Y cell_rise [list [list $rise]] cell_fall [list [list $fall]]]
}

# ---- choice ----------------------------------------------------------------------

test choose-least "the least scale that meets the reference is taken, in either order" -body {
    set candidates {{scale 1.5 delay 0.100} {scale 1.25 delay 0.099} {scale 2.0 delay 0.098}}
    list [dict get [::ogsp::sizing::choose $candidates 0.100] scale] \
        [dict get [::ogsp::sizing::choose [lreverse $candidates] 0.100] scale]
} -result {1.25 1.25}

test choose-equal "a delay equal to the reference meets it" -body {
    dict get [::ogsp::sizing::choose {{scale 1.0 delay 0.1005} {scale 1.25 delay 0.1}} 0.1] scale
} -result 1.25

test choose-just-past "a delay just past the reference is refused" -body {
    list [catch {::ogsp::sizing::choose {{scale 1.0 delay 0.1001}} 0.1} message] $message
} -result {1 {no scale reaches the reference delay of 0.1000 ns}}

# ---- figures ---------------------------------------------------------------------

test worst-delay "the worst delay over arcs and edges, in either order" -body {
    list [::ogsp::sizing::worst_delay [entry {} [list [arc 0.1 0.2] [arc 0.3 0.05]]]] \
        [::ogsp::sizing::worst_delay [entry {} [list [arc 0.3 0.05] [arc 0.1 0.2]]]]
} -result {0.3 0.3}

test worst-delay-garbled "a table value that is no number fails" -body {
    ::ogsp::sizing::worst_delay [entry {} [list [arc 0.1 nan]]]
} -returnCodes error -result {ogsp_test: cell_fall of A to Y is 'nan'}

test worst-delay-none "a cell without arcs fails" -body {
    ::ogsp::sizing::worst_delay [entry {} {}]
} -returnCodes error -result {ogsp_test has no arcs}

test input-largest "the largest input capacitance, in either order" -body {
    list [::ogsp::sizing::input_capacitance [entry {A {capacitance 0.002} B {capacitance 0.003}} {}]] \
        [::ogsp::sizing::input_capacitance [entry {B {capacitance 0.003} A {capacitance 0.002}} {}]]
} -result {0.003 0.003}

test input-none "a cell without inputs fails" -body {
    ::ogsp::sizing::input_capacitance [entry {} {}]
} -returnCodes error -result {ogsp_test has no input capacitance}

# ---- scaled CDL --------------------------------------------------------------------

test scaled-cdl "named devices take the base width times the scale on a 10 nm grid" -body {
    set text "MN0 a b VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\nMP0 a b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\nMN3 y a VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2"
    set scaled [::ogsp::sizing::scaled_cdl $text {MN0 MP0} {n 0.74 p 1.12} 1.25]
    regexp -all -inline {w=\S+} $scaled
} -result {w=930.00n w=1400.00n w=1.48u}

test scaled-cdl-missing "a device the CDL does not hold fails" -body {
    ::ogsp::sizing::scaled_cdl "MN0 a b VSS VSS sg13_lv_nmos w=740.00n l=130.00n" {MN0 MN9} {n 0.74 p 1.12} 1.5
} -returnCodes error -result {the CDL has no device MN9}

cleanupTests
