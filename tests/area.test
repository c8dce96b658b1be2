# ------------------------------------------------------------------------------
# area.test : cell area of a placed adder
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set area [file join $testRoot blocks adder16 area.tcl]
set cases [file join $testRoot tests cases]

proc area_of {args} {
    global area
    run_command tclsh $area {*}$args
}

# Two 4.80 x 3.78 pg cells give 36.288 um2, three 7.20 x 3.78 latches 27.216
# um2 each, and the one fill cell 1.8144 um2 outside the block's sum.
test area-groups "each group holds its own cells" -body {
    lassign [area_of -def [file join $cases area_block.def] -lef [file join $cases area_cells.lef]] code text
    set rows {}
    foreach line [lrange [split $text \n] 1 end] {
        lappend rows [lindex $line 0] [lrange $line 1 2]
    }
    list $code [dict get $rows core] [dict get $rows core_latch] [dict get $rows output_latch] \
        [dict get $rows port_buffer] [dict get $rows block] [dict get $rows fill]
} -result {0 {2 36.29} {1 27.22} {1 27.22} {1 27.22} {5 117.94} {1 1.81}}

test area-count "a COMPONENTS count that disagrees fails" -body {
    area_of -def [file join $cases area_count.def] -lef [file join $cases area_cells.lef]
} -result [list 1 "area: [file join $cases area_count.def] declares 7 components and holds 6"]

test area-unknown-master "a cell that no LEF gives fails" -body {
    area_of -def [file join $cases area_unknown.def] -lef [file join $cases area_cells.lef]
} -result [list 1 "area: [file join $cases area_unknown.def]: input12 is a test_nand, which no LEF gives"]

test area-no-components "a DEF without components fails" -body {
    area_of -def [file join $cases area_no_components.def] -lef [file join $cases area_cells.lef]
} -result [list 1 "area: [file join $cases area_no_components.def] has no COMPONENTS section"]

test area-garbled-lef "a LEF size without a height fails" -body {
    area_of -def [file join $cases area_block.def] -lef [file join $cases area_garbled.lef]
} -result [list 1 "area: [file join $cases area_garbled.lef]:9: cannot read the size of test_latch"]

test area-missing "a missing DEF fails and writes nothing" -body {
    set out [file join [tcltest::temporaryDirectory] area.txt]
    lassign [area_of -def [file join $cases absent.def] -lef [file join $cases area_cells.lef] -out $out] code text
    list $code $text [file exists $out]
} -result [list 1 "area: cannot read [file join $cases absent.def]" 0]

test area-options "a missing -lef is refused" -body {
    area_of -def [file join $cases area_block.def]
} -result {1 {area: both -def and -lef are needed}}

cleanupTests
