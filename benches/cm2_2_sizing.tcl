# ------------------------------------------------------------------------------
# cm2_2_sizing.tcl : first-stage sizing study of ogsp_cm2_2
# ------------------------------------------------------------------------------
# Usage: tclsh benches/cm2_2_sizing.tcl -run TEXT ?-scales LIST? ?-out PATH?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ogsparse.tcl]
source [file join $root lib sizing.tcl]

# ---- options -------------------------------------------------------------------

set options [dict create -run "" -scales {1.0 1.25 1.5 1.75 2.0} \
    -out [file join $root doc cm2_2_sizing.rst]]
if {[catch {set options [::ogsp::parse_options $argv $options]} message]} {
    puts stderr "cm2_2_sizing: $message"
    exit 1
}
if {[dict get $options -run] eq ""} {
    puts stderr "cm2_2_sizing: -run must name the run"
    exit 1
}

set firstStage {MN0 MN1 MN2 MN4 MN5 MP0 MP1 MP2 MP4 MP5}
set base       {n 0.74 p 1.12}
set work       [::ogsp::build_path sizing]

# The study drives its inputs with the straight ramp of its recorded run
set corners [lmap corner [dict values $::ogsp::corners] {
    dict replace $corner edges [::ogsp::driver::ramp]
}]

# ---- netlists ------------------------------------------------------------------

# Each scale is drawn in a copy of the project whose ogsp_cm2_2 CDL carries the
# scaled first stage, and extracted by the tool's own build.
proc copy_project {folder} {
    global root
    file delete -force $folder
    file mkdir $folder
    foreach item {ogsparse.tcl lib tech cells signoff} {
        file copy [file join $root $item] $folder
    }
}

proc built_netlist {project cell} {
    set status [catch {exec tclsh [file join $project ogsparse.tcl] cell build $cell 2>@1} output]
    if {$status || ![regexp -line {^folder\s+(\S+)$} $output -> folder]} {
        error "cell build $cell in $project failed: [lindex [split $output \n] end]"
    }
    set netlist [file join $folder $cell.pex.spice]
    if {![file readable $netlist]} {
        error "cell build wrote no $netlist"
    }
    lassign [::ogsp::lef_size [file join $folder $cell.lef]] width height
    return [list $netlist $width]
}

# The netlist under a name of its own, so every candidate is one cell of a
# single characterisation
proc renamed_netlist {netlist cell name target} {
    set text [::ogsp::read_file $netlist]
    if {![regsub -nocase "(\\.subckt\\s+)$cell\\M" $text "\\1$name" text]} {
        error "$netlist holds no .subckt $cell"
    }
    regsub -nocase "(\\.ends\\s+)$cell\\M" $text "\\1$name" text
    ::ogsp::write_file $target $text
    return $target
}

set status [catch {
    ::ogsp::kit_root
    file mkdir $work
    set cells {}
    set candidates {}

    set reference [::ogsp::cell_info ogsp_cm2_1]
    lassign [built_netlist $root ogsp_cm2_1] netlist width
    dict set reference netlist $netlist
    dict set reference area [expr {$width * 3.78}]
    dict set reference width $width
    lappend cells $reference

    set info [::ogsp::cell_info ogsp_cm2_2]
    set cdl [::ogsp::read_file [dict get $info cdl]]
    foreach scale [dict get $options -scales] {
        set label [string map {. p} $scale]
        set project [file join $work project_$label]
        copy_project $project
        ::ogsp::write_file [file join $project cells ogsp_cm2_2 ogsp_cm2_2.cdl] \
            [::ogsp::sizing::scaled_cdl $cdl $firstStage $base $scale]
        lassign [built_netlist $project ogsp_cm2_2] netlist width
        set name ogsp_cm2_2_s$label
        set candidate [dict replace $info name $name width $width area [expr {$width * 3.78}] \
            netlist [renamed_netlist $netlist ogsp_cm2_2 $name [file join $work $name.spice]]]
        lappend cells $candidate
        lappend candidates [dict create name $name scale $scale width $width]
    }

    # ---- pin capacitance, then delay at four times it ---------------------------

    set slew $::ogsp::sizing::slew
    set first {}
    foreach cell $cells {
        lappend first [dict replace $cell slews [list $slew] loads {0.001} select [list $slew 0.001]]
    }
    set pins [::ogsp::char::libraries $first $corners [file join $work pins] [::ogsp::cores]]

    set loaded {}
    set typical [dict get $pins typ_1p20V_25C]
    foreach cell $cells {
        set name [dict get $cell name]
        set load [expr {$::ogsp::sizing::fanout * [::ogsp::sizing::input_capacitance [dict get $typical cells $name]]}]
        lappend loaded [dict replace $cell slews [list $slew] loads [list $load] select [list $slew $load]]
        dict set loads $name $load
    }
    set delays [::ogsp::char::libraries $loaded $corners [file join $work delays] [::ogsp::cores]]

    # ---- choice ------------------------------------------------------------------

    set rows {}
    set chosen {}
    foreach corner $corners {
        set cornerName [dict get $corner name]
        set results [dict get $delays $cornerName cells]
        set referenceDelay [::ogsp::sizing::worst_delay [dict get $results ogsp_cm2_1]]
        set measured {}
        foreach candidate $candidates {
            set name [dict get $candidate name]
            set delay [::ogsp::sizing::worst_delay [dict get $results $name]]
            lappend measured [dict replace $candidate delay $delay]
            lappend rows [list $cornerName [dict get $candidate scale] [dict get $candidate width] \
                [dict get $pins $cornerName cells $name pins] [dict get $loads $name] $delay $referenceDelay]
        }
        dict set chosen $cornerName [::ogsp::sizing::choose $measured $referenceDelay]
        dict set referenceRows $cornerName [list [dict get $reference width] [dict get $loads ogsp_cm2_1] $referenceDelay]
    }
    set scale [tcl::mathfunc::max {*}[lmap {name candidate} $chosen {dict get $candidate scale}]]
} message details]
if {$status} {
    puts stderr "cm2_2_sizing: $message"
    exit 1
}

# ---- report ----------------------------------------------------------------------

set lines [list \
    "===================" \
    "ogsp_cm2_2 sizing" \
    "===================" \
    "" \
    "ogsp_cm2_2 has the function and pins of ogsp_cm2_1 and output inverters of twice its widths (1.48 um n and 2.24 um p, two fingers each). Its first stage is sized so that, loaded with four times its own largest input capacitance, its worst delay is no worse than that of ogsp_cm2_1 loaded the same way. The first stage is the OAI21 and the NOR2 (MN0 to MN2, MN4, MN5, MP0 to MP2, MP4, MP5), scaled from the widths of ogsp_cm2_1 (0.74 um n and 1.12 um p)." \
    "" \
    "This page is written by the study script benches/cm2_2_sizing.tcl from the run \"[dict get $options -run]\". Each scale was drawn, extracted by the tool's own build with the library's extraction setting, and characterised by the project's own decks with a [format %g [expr {$slew * 1000}]] ps input ramp (20 to 80%). The input capacitance was measured first, at the typical corner, and every output was then loaded with four times the largest input capacitance." \
    "" \
    "1 Results" \
    "=========" \
    "" \
    "The worst delay of each scale at both corners is listed in the following table, beside ogsp_cm2_1 under the same rule." \
    "" \
    ".. list-table::" \
    "   :header-rows: 1" \
    "" \
    "   * - Corner" \
    "     - First-stage scale" \
    "     - Width (um)" \
    "     - Largest input capacitance (fF)" \
    "     - Load (fF)" \
    "     - Worst delay (ps)" \
    "     - ogsp_cm2_1 (ps)"]
foreach corner $corners {
    set cornerName [dict get $corner name]
    lassign [dict get $referenceRows $cornerName] width load delay
    set capacitance [::ogsp::sizing::input_capacitance [dict get $pins $cornerName cells ogsp_cm2_1]]
    lappend lines "   * - $cornerName" "     - ogsp_cm2_1" "     - [format %.2f $width]" \
        "     - [format %.2f [expr {$capacitance * 1000}]]" "     - [format %.2f [expr {$load * 1000}]]" \
        "     - [format %.1f [expr {$delay * 1000}]]" "     - [format %.1f [expr {$delay * 1000}]]"
    foreach row $rows {
        lassign $row rowCorner rowScale rowWidth rowPins rowLoad rowDelay rowReference
        if {$rowCorner ne $cornerName} {
            continue
        }
        set largest [tcl::mathfunc::max {*}[lmap {pin figures} $rowPins {dict get $figures capacitance}]]
        lappend lines "   * - $cornerName" "     - $rowScale" "     - [format %.2f $rowWidth]" \
            "     - [format %.2f [expr {$largest * 1000}]]" "     - [format %.2f [expr {$rowLoad * 1000}]]" \
            "     - [format %.1f [expr {$rowDelay * 1000}]]" "     - [format %.1f [expr {$rowReference * 1000}]]"
    }
}
lappend lines "" "2 Choice" "========" "" \
    "The least scale that meets the rule at both corners is $scale, which gives first-stage widths of [format %.2f [expr {round(0.74 * $scale * 100) / 100.0}]] um n and [format %.2f [expr {round(1.12 * $scale * 100) / 100.0}]] um p. These are the widths of the hand-written CDL of ogsp_cm2_2." ""
::ogsp::write_file [dict get $options -out] [join $lines \n]
puts "cm2_2_sizing: scale $scale; wrote [dict get $options -out]"
