# ------------------------------------------------------------------------------
# template.test : row template reader
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set generator [file join $testRoot tech template.tcl]
set output [file join [tcltest::temporaryDirectory] template.out]
set tracks [file join [tcltest::temporaryDirectory] make_tracks.tcl]
set kitLef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]

test template-committed "the committed template equals a fresh read of the kit" -body {
    file delete $output
    lassign [run_command tclsh $generator -out $output -tracks $tracks] code text
    list $code [expr {[tcltest::viewFile $output] eq [tcltest::viewFile [file join $testRoot tech template.tcl.out]]}] \
        [expr {[tcltest::viewFile $tracks] eq [tcltest::viewFile [file join $testRoot tech make_tracks.tcl]]}]
} -result {0 1 1}

test template-tracks "every routing layer takes the 0.48 um x and 0.42 um y grid" -body {
    lmap line [split [tcltest::viewFile $tracks] \n] {
        if {![string match make_tracks* $line]} continue
        lrange $line 1 end
    }
} -result {{Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42} {Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42} {Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42} {Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42} {Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42}}

test template-tracks-disagree "a routing layer off the Metal1 and Metal2 grid is refused" -body {
    set techLef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set text [tcltest::viewFile $techLef]
    set start [string first "LAYER Metal4" $text]
    set pitch [string first "PITCH" $text $start]
    set end [string first ";" $text $pitch]
    set changed [makeFile [string replace $text $pitch $end "PITCH\t\t0.42 ;"] changed_tech.lef]
    lassign [run_command tclsh $generator -techlef $changed -out $output.changed \
        -tracks $tracks.changed] code text
    list $code $text [file exists $output.changed] [file exists $tracks.changed]
} -result [list 1 "template: [file join [tcltest::temporaryDirectory] changed_tech.lef]: LAYER Metal4 runs VERTICAL at pitch '0.42', not 0.48 as Metal1 and Metal2" 0 0]

test template-values "rails, NWell and ties read from the kit" -body {
    source $output
    lmap key {site_width row_height rail_width nwell_bottom nwell_top nwell_overhang tie_vss tie_vdd} {
        dict get $template $key
    }
} -result {0.48 3.78 0.440 1.750 4.170 0.240 {-0.150 0.150} {3.630 3.930}}

test template-wrong-kit "a kit that is not on the machine is refused" -body {
    lassign [run_command tclsh $generator -kit nokit -out $output.nokit -tracks $tracks.x] code text
    list $code $text [file exists $output.nokit]
} -result {1 {template: kit nokit is not supported; the template is read from ihp-sg13g2} 0}

test template-missing-lef "a missing LEF is refused" -body {
    lassign [run_command tclsh $generator -lef [file join [tcltest::temporaryDirectory] absent.lef] \
        -out $output.missing -tracks $tracks.x] code text
    list $code [string match "template: cannot read *absent.lef" $text] [file exists $output.missing]
} -result {1 1 0}

test template-garbled-lef "a LEF without the site is refused" -body {
    set garbled [makeFile "VERSION 5.7 ;\nSITE CoreSite\n  SIZE 0.48 BY ;\nEND CoreSite\n" garbled.lef]
    lassign [run_command tclsh $generator -lef $garbled -out $output.garbled -tracks $tracks.x] code text
    list $code $text [file exists $output.garbled]
} -result [list 1 "template: [file join [tcltest::temporaryDirectory] garbled.lef]: SITE CoreSite has a malformed SIZE" 0]

test template-truncated-lef "a LEF cut off inside the inverter is refused" -body {
    set text [tcltest::viewFile $kitLef]
    set cut [string first "MACRO sg13g2_inv_1" $text]
    set truncated [makeFile [string range $text 0 [expr {$cut + 200}]] truncated.lef]
    lassign [run_command tclsh $generator -lef $truncated -out $output.truncated -tracks $tracks.x] code text
    list $code [string match "*has no MACRO sg13g2_inv_1" $text] [file exists $output.truncated]
} -result {1 1 0}

test template-unknown-option "an unknown option is refused" -body {
    lassign [run_command tclsh $generator -site CoreSite] code text
    list $code [string match "template: unknown option -site*" $text]
} -result {1 1}

file delete $output $tracks
cleanupTests
