# ------------------------------------------------------------------------------
# pinaccess.test : pin-access array generator and check
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set block [file join $testRoot blocks pinaccess]
set generator [file join $block pinaccess.tcl]
set check [file join $block access.tcl]
set cases [file join $testRoot tests cases]
set committedLefs [file join $testRoot views lef "{cell}.lef"]
set kitLef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
set caseLefs [file join $cases "pinaccess_{cell}.lef"]
set absent [file join [tcltest::temporaryDirectory] absent]

# ---- helpers -----------------------------------------------------------------

set generated {}
proc generate {name args} {
    global generator generated
    set out [file join [tcltest::temporaryDirectory] $name]
    lappend generated $out
    file delete -force $out
    return [list $out {*}[run_command tclsh $generator -out $out {*}$args]]
}

# Exit code and output of a generation, and whether its folder was made
proc refusal {name args} {
    lassign [generate $name {*}$args] out code text
    list $code $text [file exists $out]
}

# Width in sites, from the first SIZE after the macro's name
proc macro_width {path name} {
    global widths
    if {![info exists widths($name)]} {
        set text [tcltest::viewFile $path]
        set start [string first "MACRO $name\n" $text]
        regexp -start $start {SIZE\s+(\S+)\s+BY} $text -> width
        set widths($name) [expr {round($width / 0.48)}]
    }
    return $widths($name)
}

# Placements of a generated array, as rows of {site width master orientation}
proc placed_rows {out lefPattern} {
    global kitLef
    set rows {}
    foreach line [split [tcltest::viewFile [file join $out pinaccess.place]] \n] {
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        lassign $line instance master row site orientation
        if {[string match sg13g2_* $master]} {
            set width [macro_width $kitLef $master]
        } else {
            set width [macro_width [string map [list "{cell}" $master] $lefPattern] $master]
        }
        dict lappend rows $row [list $site $width $master $orientation]
    }
    return $rows
}

# Instances, left neighbours and right neighbours of each cell and
# orientation. A neighbour is master:orientation, or - at a row's end.
proc neighbours {rows} {
    set found {}
    dict for {row entries} $rows {
        set entries [lsort -integer -index 0 $entries]
        set last [expr {[llength $entries] - 1}]
        for {set index 0} {$index <= $last} {incr index} {
            lassign [lindex $entries $index] site width master orientation
            if {![string match ogsp_* $master]} {
                continue
            }
            set left -
            set right -
            if {$index > 0} {
                lassign [lindex $entries $index-1] before beforeWidth beforeMaster beforeOrientation
                if {$before + $beforeWidth == $site} {
                    set left $beforeMaster:$beforeOrientation
                }
            }
            if {$index < $last} {
                lassign [lindex $entries $index+1] after - afterMaster afterOrientation
                if {$site + $width == $after} {
                    set right $afterMaster:$afterOrientation
                }
            }
            dict incr found "$master $orientation count"
            dict lappend found "$master $orientation left" $left
            dict lappend found "$master $orientation right" $right
        }
    }
    return $found
}

proc summary {found master orientation} {
    list [dict get $found "$master $orientation count"] \
        [lsort -unique [dict get $found "$master $orientation left"]] \
        [lsort -unique [dict get $found "$master $orientation right"]]
}

# ---- generator -----------------------------------------------------------------

test pinaccess-committed "the committed netlist, placement and floorplan equal a fresh generation" -body {
    lassign [generate committed -lef $committedLefs] out code text
    list $code {*}[lmap name {pinaccess.v pinaccess.place pinaccess.mk} {
        expr {[tcltest::viewFile [file join $out $name]] eq [tcltest::viewFile [file join $block $name]]}
    }]
} -result {0 1 1 1}

test pinaccess-cells "the cells come from the sign-off configuration, in its order" -body {
    lassign [generate cells -lef $committedLefs] out code text
    set masters {}
    foreach line [split [tcltest::viewFile [file join $out pinaccess.place]] \n] {
        if {[regexp {^\S+\s+(ogsp_\w+)} $line -> master] && $master ni $masters} {
            lappend masters $master
        }
    }
    set masters
} -result {ogsp_pg_1 ogsp_cm2_1 ogsp_cm2_2 ogsp_fa_1 ogsp_tgmux2_1}

test pinaccess-orientations "each cell in every orientation, beside itself and each kit cell" -body {
    lassign [generate orientations -lef $committedLefs] out code text
    set found [neighbours [placed_rows $out $committedLefs]]
    set lines {}
    foreach cell {ogsp_pg_1 ogsp_cm2_1 ogsp_cm2_2} {
        foreach orientation {N FN FS S} {
            set text [summary $found $cell $orientation]
            lappend lines [string map [list $cell C] "$orientation $text"]
        }
    }
    lsort -unique $lines
} -result [list \
    {FN 5 {C:FN C:N sg13g2_and2_1:FN sg13g2_inv_1:N sg13g2_nand2_1:FN} {C:FN C:N sg13g2_and2_1:FN sg13g2_inv_1:FN sg13g2_nand2_1:FN}} \
    {FS 6 {C:FS C:S sg13g2_and2_1:FS sg13g2_inv_1:FS sg13g2_inv_1:S sg13g2_nand2_1:FS} {- C:FS C:S sg13g2_and2_1:FS sg13g2_inv_1:FS sg13g2_nand2_1:FS}} \
    {N 6 {C:FN C:N sg13g2_and2_1:N sg13g2_inv_1:FN sg13g2_inv_1:N sg13g2_nand2_1:N} {- C:FN C:N sg13g2_and2_1:N sg13g2_inv_1:N sg13g2_nand2_1:N}} \
    {S 5 {C:FS C:S sg13g2_and2_1:S sg13g2_inv_1:FS sg13g2_nand2_1:S} {C:FS C:S sg13g2_and2_1:S sg13g2_inv_1:S sg13g2_nand2_1:S}}]

test pinaccess-row-flip "N and FN stand on unflipped rows, FS and S on flipped ones" -body {
    lassign [generate flip -lef $committedLefs] out code text
    set wrong 0
    dict for {row entries} [placed_rows $out $committedLefs] {
        set allowed [expr {$row % 2 ? {FS S} : {N FN}}]
        foreach entry $entries {
            if {[lindex $entry 3] ni $allowed} {
                incr wrong
            }
        }
    }
    set wrong
} -result 0

test pinaccess-ports "every signal pin of every instance has a port of its own" -body {
    lassign [generate ports -lef $committedLefs] out code text
    set verilog [tcltest::viewFile [file join $out pinaccess.v]]
    set inputs [regexp -all -line {^\s+input\s+\S+;$} $verilog]
    set outputs [regexp -all -line {^\s+output\s+\S+;$} $verilog]
    set ports {}
    set misnamed 0
    foreach {match instance connections} [regexp -all -inline -line {^\s+\w+\s+(\w+)\s+\((.*)\);$} $verilog] {
        foreach {match pin port} [regexp -all -inline {\.(\w+)\((\w+)\)} $connections] {
            if {$port ne "${instance}_$pin"} {
                incr misnamed
            }
            lappend ports $port
        }
    }
    list $inputs $outputs [llength $ports] [llength [lsort -unique $ports]] $misnamed
} -result {462 268 730 730 0}

test pinaccess-double "a double-height cell stands on an unflipped row pair between stacked kit cells" -body {
    lassign [generate double -cells ogsp_tall_1 -lef $caseLefs] out code text
    set found [neighbours [placed_rows $out $caseLefs]]
    set stacked 0
    dict for {row entries} [placed_rows $out $caseLefs] {
        foreach entry $entries {
            if {[string match sg13g2_* [lindex $entry 2]] && $row % 2} {
                incr stacked
            }
        }
    }
    list $code [summary $found ogsp_tall_1 N] [dict exists $found "ogsp_tall_1 FS count"] $stacked \
        [regexp -line {^export ADDITIONAL_SITES = DoubleCoreSite$} [tcltest::viewFile [file join $out pinaccess.mk]]]
} -result {0 {6 {ogsp_tall_1:FN ogsp_tall_1:N sg13g2_and2_1:N sg13g2_inv_1:FN sg13g2_inv_1:N sg13g2_nand2_1:N} {- ogsp_tall_1:FN ogsp_tall_1:N sg13g2_and2_1:N sg13g2_inv_1:N sg13g2_nand2_1:N}} 0 7 1}

test pinaccess-unknown-cell "a cell without a LEF is refused and nothing is written" -body {
    refusal unknown -cells {ogsp_pg_1 ogsp_xor2_1} -lef $committedLefs
} -result [list 1 "pinaccess: ogsp_xor2_1 has no LEF ([file join $testRoot views lef ogsp_xor2_1.lef])" 0]

test pinaccess-kit-cell "a kit cell in the cell list is refused" -body {
    refusal kit -cells {sg13g2_inv_1} -lef $committedLefs
} -result {1 {pinaccess: 'sg13g2_inv_1' is not an ogsp cell name} 0}

test pinaccess-twice "a cell listed twice is refused" -body {
    refusal twice -cells {ogsp_pg_1 ogsp_pg_1} -lef $committedLefs
} -result {1 {pinaccess: ogsp_pg_1 is listed twice} 0}

test pinaccess-width "a cell 0.01 um past whole sites is refused" -body {
    refusal wide -cells ogsp_wide_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_wide_1.lef]: MACRO ogsp_wide_1 is 2.89 um wide, not a whole number of sites" 0]

test pinaccess-no-cells "a configuration without a cells array is refused" -body {
    refusal nocells -config [file join $cases pinaccess_nocells.toml]
} -result [list 1 "pinaccess: [file join $cases pinaccess_nocells.toml] has no cells array in its \[library\] table" 0]

# ---- refused inputs ------------------------------------------------------------

# Options
test pinaccess-odd-options "an option without its value is refused" -body {
    refusal pairs -cells
} -result [list 1 "pinaccess: options come in pairs: -out [file join [tcltest::temporaryDirectory] pairs] -cells" 0]

test pinaccess-unknown-option "a misspelt option is refused with the known ones" -body {
    refusal option -cell ogsp_pg_1
} -result {1 {pinaccess: unknown option -cell (known: -config, -cells, -lef, -kitlef, -template, -out)} 0}

# Row template
test pinaccess-template-missing "a missing row template is refused" -body {
    refusal template -template $absent.tcl.out
} -result [list 1 "pinaccess: cannot read the row template $absent.tcl.out" 0]

test pinaccess-template-key "a row template without the double row height is refused" -body {
    refusal key -template [file join $cases pinaccess_template.tcl]
} -result [list 1 "pinaccess: [file join $cases pinaccess_template.tcl] has no double_row_height" 0]

test pinaccess-template-none "a row template that sets no template is refused" -body {
    refusal none -template [file join $cases pinaccess_template_none.tcl]
} -result [list 1 "pinaccess: [file join $cases pinaccess_template_none.tcl] sets no template dictionary" 0]

test pinaccess-template-odd "a row template whose dictionary lacks a value is refused" -body {
    refusal odd -template [file join $cases pinaccess_template_odd.tcl]
} -result [list 1 "pinaccess: [file join $cases pinaccess_template_odd.tcl] sets no template dictionary" 0]

test pinaccess-template-broken "a row template that Tcl cannot read is refused on one line" -body {
    refusal broken -template [file join $cases pinaccess_template_broken.tcl]
} -result [list 1 "pinaccess: [file join $cases pinaccess_template_broken.tcl]: missing close-brace" 0]

test pinaccess-template-zero "a row template with a site width of zero is refused" -body {
    refusal zero -template [file join $cases pinaccess_template_zero.tcl]
} -result [list 1 "pinaccess: [file join $cases pinaccess_template_zero.tcl]: site_width '0' is not a length above zero" 0]

# Sign-off configuration and cell list
test pinaccess-config-missing "a missing sign-off configuration is refused" -body {
    refusal config -config $absent.toml
} -result [list 1 "pinaccess: cannot read $absent.toml" 0]

test pinaccess-config-folder "a folder given as the sign-off configuration is refused" -body {
    refusal folder -config $cases
} -result [list 1 "pinaccess: cannot read $cases" 0]

test pinaccess-unquoted-cell "a bare name in the cells array is refused" -body {
    refusal unquoted -config [file join $cases pinaccess_unquoted.toml]
} -result [list 1 "pinaccess: [file join $cases pinaccess_unquoted.toml]: 'ogsp_cm2_1' in the cells array is not a string" 0]

test pinaccess-empty-cells "an empty cells array is refused" -body {
    refusal empty -config [file join $cases pinaccess_empty.toml]
} -result {1 {pinaccess: no cells to place} 0}

test pinaccess-lef-pattern "a LEF pattern without {cell} is refused" -body {
    refusal pattern -lef [file join $cases pinaccess_ogsp_tall_1.lef]
} -result [list 1 "pinaccess: the LEF pattern [file join $cases pinaccess_ogsp_tall_1.lef] has no {cell}" 0]

# Kit LEF
test pinaccess-no-pdk "without PDK_ROOT or -kitlef the kit LEF is refused" -setup {
    set savedRoot $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    refusal nopdk
} -cleanup {
    set env(PDK_ROOT) $savedRoot
} -result {1 {pinaccess: PDK_ROOT is not set} 0}

test pinaccess-kit-missing "a missing kit LEF is refused" -body {
    refusal kitlef -kitlef $absent.lef
} -result [list 1 "pinaccess: cannot read $absent.lef" 0]

test pinaccess-kit-macro "a kit LEF without the neighbour cells is refused" -body {
    refusal kitmacro -kitlef [file join $cases pinaccess_ogsp_tall_1.lef]
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_tall_1.lef] has no MACRO sg13g2_inv_1" 0]

test pinaccess-kit-tall "a neighbour cell two rows high is refused" -body {
    refusal kittall -kitlef [file join $cases pinaccess_kit_tall.lef]
} -result [list 1 "pinaccess: [file join $cases pinaccess_kit_tall.lef]: sg13g2_and2_1 is not one row high" 0]

test pinaccess-kit-site "a neighbour cell on another site is refused" -body {
    refusal kitsite -kitlef [file join $cases pinaccess_kit_site.lef]
} -result [list 1 "pinaccess: [file join $cases pinaccess_kit_site.lef]: sg13g2_and2_1 is on site 'DoubleCoreSite', not CoreSite" 0]

# Cell LEFs
test pinaccess-size-height "a SIZE height that is not a number is refused" -body {
    refusal sizeheight -cells ogsp_sizeheight_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_sizeheight_1.lef]: MACRO ogsp_sizeheight_1 has a malformed SIZE" 0]

test pinaccess-size-width "a SIZE width that is not a number is refused" -body {
    refusal sizewidth -cells ogsp_sizewidth_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_sizewidth_1.lef]: MACRO ogsp_sizewidth_1 has a malformed SIZE" 0]

test pinaccess-size-by "a SIZE without BY is refused" -body {
    refusal sizeby -cells ogsp_sizeby_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_sizeby_1.lef]: MACRO ogsp_sizeby_1 has a malformed SIZE" 0]

test pinaccess-size-words "a SIZE with a third length is refused" -body {
    refusal sizewords -cells ogsp_sizewords_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_sizewords_1.lef]: MACRO ogsp_sizewords_1 has a malformed SIZE" 0]

test pinaccess-size-zero "a SIZE of no width is refused" -body {
    refusal sizezero -cells ogsp_sizezero_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_sizezero_1.lef]: MACRO ogsp_sizezero_1 has a malformed SIZE" 0]

test pinaccess-size-nan "a SIZE height of NaN is refused" -body {
    refusal sizenan -cells ogsp_sizenan_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_sizenan_1.lef]: MACRO ogsp_sizenan_1 has a malformed SIZE" 0]

test pinaccess-size-huge "a SIZE width of one metre is refused" -body {
    refusal sizehuge -cells ogsp_sizehuge_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_sizehuge_1.lef]: MACRO ogsp_sizehuge_1 has a malformed SIZE" 0]

test pinaccess-unsized "a macro without SIZE is refused" -body {
    refusal unsized -cells ogsp_unsized_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_unsized_1.lef]: MACRO ogsp_unsized_1 has no SIZE" 0]

test pinaccess-inout "an INOUT signal pin is refused" -body {
    refusal inout -cells ogsp_inout_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_inout_1.lef]: pin A of ogsp_inout_1 is 'INOUT', neither INPUT nor OUTPUT" 0]

test pinaccess-no-signal "a macro with supply pins only is refused" -body {
    refusal power -cells ogsp_power_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_power_1.lef]: MACRO ogsp_power_1 has no signal pin" 0]

test pinaccess-height "a cell between one and two rows high is refused" -body {
    refusal short -cells ogsp_short_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_short_1.lef]: ogsp_short_1 is 5.04 um high, neither one nor two rows" 0]

test pinaccess-site "a double-height cell on the single-height site is refused" -body {
    refusal site -cells ogsp_site_1 -lef $caseLefs
} -result [list 1 "pinaccess: [file join $cases pinaccess_ogsp_site_1.lef]: ogsp_site_1 is 7.56 um high on site 'CoreSite', not DoubleCoreSite" 0]

# ---- check ---------------------------------------------------------------------

set table [file join [tcltest::temporaryDirectory] pin_access.txt]
set absentOdb [file join [tcltest::temporaryDirectory] absent.odb]

proc run_check {log drc} {
    global check block table absentOdb
    array set saved [array get ::env PINACCESS_*]
    set ::env(PINACCESS_ODB) $absentOdb
    set ::env(PINACCESS_PLACE) [file join $block pinaccess.place]
    set ::env(PINACCESS_DRC) $drc
    set ::env(PINACCESS_LOG) $log
    set ::env(PINACCESS_TABLE) $table
    makeFile stale pin_access.txt
    set result [run_command openroad -no_init -no_splash -exit $check]
    foreach name [array names ::env PINACCESS_*] {
        unset ::env($name)
    }
    array set ::env [array get saved]
    return [list {*}$result [file exists $table]]
}

# With a clean log and report the check goes on to the routed database, which
# these tests leave out
test access-drc-none "an empty route DRC report passes on to the database" -body {
    run_check [file join $cases pinaccess_route.out] [file join $cases pinaccess_drc_none.rpt]
} -result [list 1 "access: the routed database $absentOdb is missing" 0]

test access-drc-violation "one violation in the route DRC report fails" -body {
    run_check [file join $cases pinaccess_route_violation.out] [file join $cases pinaccess_drc_violation.rpt]
} -result {1 {access: the route DRC report holds 1 violation, the first a Short on Metal2 at (31.1000 94.3550 31.3000 94.6450)} 0}

test access-drc-missing "a missing route DRC report fails" -body {
    set absent [file join [tcltest::temporaryDirectory] absent.rpt]
    list {*}[run_check [file join $cases pinaccess_route.out] $absent] $absent
} -match glob -result {1 {access: the route DRC report * is missing} 0 *}

test access-drc-garbled "a garbled route DRC report fails at its line" -body {
    set garbled [file join $cases pinaccess_drc_garbled.rpt]
    list {*}[run_check [file join $cases pinaccess_route.out] $garbled] 
} -result [list 1 "access: [file join $cases pinaccess_drc_garbled.rpt]:3: cannot read 'bbox = (31.1000, 94.3550) - (31.3000'" 0]

test access-count-disagrees "a log ending with a violation and an empty report fail" -body {
    run_check [file join $cases pinaccess_route_violation.out] [file join $cases pinaccess_drc_none.rpt]
} -result {1 {access: the route log ends with 1 violation, but the route DRC report holds none} 0}

test access-unreachable "an unreachable pin in the route log fails with the router's message" -body {
    run_check [file join $cases pinaccess_route_unreachable.out] [file join $cases pinaccess_drc_none.rpt]
} -result {1 {access: route log: [ERROR DRT-0073] No access point for r22_s03/G_N (ogsp_cm2_2).} 0}

test access-no-access-count "a pin without an access point in the router's summary fails" -body {
    run_check [file join $cases pinaccess_route_noap.out] [file join $cases pinaccess_drc_none.rpt]
} -result {1 {access: route log: the pin access left 1 pin without an access point} 0}

test access-truncated-log "a route log cut off before the route finished fails" -body {
    set truncated [file join $cases pinaccess_route_truncated.out]
    run_check $truncated [file join $cases pinaccess_drc_none.rpt]
} -result [list 1 "access: the route log [file join $cases pinaccess_route_truncated.out] does not show the detailed route finishing" 0]

test access-unset "a check without its report named fails" -body {
    set saved [array get ::env PINACCESS_*]
    foreach name {ODB PLACE LOG TABLE} {
        set ::env(PINACCESS_$name) x
    }
    set result [run_command openroad -no_init -no_splash -exit $check]
    foreach name [array names ::env PINACCESS_*] {
        unset ::env($name)
    }
    array set ::env $saved
    set result
} -result {1 {access: PINACCESS_DRC is not set}}

test access-least "the least count over an orientation's access classes, in both orders" -body {
    source [file join $block reports.tcl]
    list [pinaccess::least {{0 5} {1 3}}] [pinaccess::least {{0 3} {1 5}}] [pinaccess::least {{2 4} {3 4}}] \
        [catch {pinaccess::least {{0 x}}} message] $message
} -result {3 3 4 1 {access count 'x' is not a count}}

file delete $table
file delete -force {*}$generated
cleanupTests
