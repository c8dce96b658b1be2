# ------------------------------------------------------------------------------
# template.test : row template reader
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set generator [file join $testRoot tech template.tcl]
set output [file join [tcltest::temporaryDirectory] template.out]
set kitLef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]

test template-committed "the committed template equals a fresh read of the kit" -body {
    file delete $output
    lassign [run_command tclsh $generator -out $output] code text
    list $code [expr {[tcltest::viewFile $output] eq [tcltest::viewFile [file join $testRoot tech template.tcl.out]]}]
} -result {0 1}

test template-values "rails, NWell and ties read from the kit" -body {
    source $output
    lmap key {site_width row_height rail_width nwell_bottom nwell_top nwell_overhang tie_vss tie_vdd} {
        dict get $template $key
    }
} -result {0.48 3.78 0.440 1.750 4.170 0.240 {-0.150 0.150} {3.630 3.930}}

test template-wrong-kit "a kit that is not on the machine is refused" -body {
    lassign [run_command tclsh $generator -kit nokit -out $output.nokit] code text
    list $code $text [file exists $output.nokit]
} -result {1 {template: kit nokit is not supported; the template is read from ihp-sg13g2} 0}

test template-missing-lef "a missing LEF is refused" -body {
    lassign [run_command tclsh $generator -lef [file join [tcltest::temporaryDirectory] absent.lef] \
        -out $output.missing] code text
    list $code [string match "template: cannot read *absent.lef" $text] [file exists $output.missing]
} -result {1 1 0}

test template-garbled-lef "a LEF without the site is refused" -body {
    set garbled [makeFile "VERSION 5.7 ;\nSITE CoreSite\n  SIZE 0.48 BY ;\nEND CoreSite\n" garbled.lef]
    lassign [run_command tclsh $generator -lef $garbled -out $output.garbled] code text
    list $code $text [file exists $output.garbled]
} -result [list 1 "template: [file join [tcltest::temporaryDirectory] garbled.lef]: SITE CoreSite has a malformed SIZE" 0]

test template-truncated-lef "a LEF cut off inside the inverter is refused" -body {
    set text [tcltest::viewFile $kitLef]
    set cut [string first "MACRO sg13g2_inv_1" $text]
    set truncated [makeFile [string range $text 0 [expr {$cut + 200}]] truncated.lef]
    lassign [run_command tclsh $generator -lef $truncated -out $output.truncated] code text
    list $code [string match "*has no MACRO sg13g2_inv_1" $text] [file exists $output.truncated]
} -result {1 1 0}

test template-unknown-option "an unknown option is refused" -body {
    lassign [run_command tclsh $generator -site CoreSite] code text
    list $code [string match "template: unknown option -site*" $text]
} -result {1 1}

file delete $output
cleanupTests
