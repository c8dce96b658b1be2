# ------------------------------------------------------------------------------
# liberty.tcl : Liberty functions and library writer
# ------------------------------------------------------------------------------

namespace eval ::ogsp::liberty {
    variable templates {}
}

# ---- functions ---------------------------------------------------------------

# Liberty precedence runs from ! and postfix ' through ^ and then & * or
# juxtaposition down to | and +.
proc ::ogsp::liberty::parse {text} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[()!'^&*|+]|\S} $text]
    set position 0
    set tree [parse_or $text $tokens position]
    if {$position < [llength $tokens]} {
        error "function '$text': unexpected '[lindex $tokens $position]'"
    }
    return $tree
}

proc ::ogsp::liberty::parse_or {text tokens positionName} {
    upvar 1 $positionName position
    set tree [parse_and $text $tokens position]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set tree [list or $tree [parse_and $text $tokens position]]
    }
    return $tree
}

proc ::ogsp::liberty::parse_and {text tokens positionName} {
    upvar 1 $positionName position
    set tree [parse_xor $text $tokens position]
    while 1 {
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ) ^ '}} {
            break
        }
        set tree [list and $tree [parse_xor $text $tokens position]]
    }
    return $tree
}

proc ::ogsp::liberty::parse_xor {text tokens positionName} {
    upvar 1 $positionName position
    set tree [parse_unary $text $tokens position]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set tree [list xor $tree [parse_unary $text $tokens position]]
    }
    return $tree
}

proc ::ogsp::liberty::parse_unary {text tokens positionName} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    if {$token eq "!"} {
        incr position
        return [list not [parse_unary $text $tokens position]]
    }
    incr position
    if {$token eq "("} {
        set tree [parse_or $text $tokens position]
        if {[lindex $tokens $position] ne ")"} {
            error "function '$text': missing ')'"
        }
        incr position
    } elseif {$token in {0 1}} {
        set tree [list const $token]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        set tree [list var $token]
    } elseif {$token eq ""} {
        error "function '$text' ends early"
    } else {
        error "function '$text': unexpected '$token'"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc ::ogsp::liberty::evaluate {tree values} {
    set rest [lassign $tree kind]
    switch -- $kind {
        var {
            set name [lindex $rest 0]
            if {![dict exists $values $name]} {
                error "function uses $name, which has no value"
            }
            return [expr {[dict get $values $name] ? 1 : 0}]
        }
        const { return [lindex $rest 0] }
        not   { return [expr {![evaluate [lindex $rest 0] $values]}] }
        and   { return [expr {[evaluate [lindex $rest 0] $values] & [evaluate [lindex $rest 1] $values]}] }
        or    { return [expr {[evaluate [lindex $rest 0] $values] | [evaluate [lindex $rest 1] $values]}] }
        xor   { return [expr {[evaluate [lindex $rest 0] $values] ^ [evaluate [lindex $rest 1] $values]}] }
    }
    error "unknown function node '$kind'"
}

proc ::ogsp::liberty::support {tree} {
    set rest [lassign $tree kind]
    switch -- $kind {
        var   { return $rest }
        const { return {} }
    }
    set names {}
    foreach branch $rest {
        foreach name [support $branch] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    return $names
}

# when string of one state
proc ::ogsp::liberty::when {inputs values} {
    set terms {}
    foreach input $inputs {
        lappend terms [expr {[dict get $values $input] ? $input : "!$input"}]
    }
    return [join $terms &]
}

# ---- formatting --------------------------------------------------------------

proc ::ogsp::liberty::number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ::ogsp::liberty::index_line {key values} {
    return "$key (\"[join [lmap value $values {number $value}] {, }]\");"
}

# one table on the cell's grid
proc ::ogsp::liberty::table {linesName indent group template table slews loads} {
    upvar 1 $linesName lines
    set pad [string repeat " " $indent]
    lappend lines "$pad$group ($template) \{"
    lappend lines "$pad  [index_line index_1 $slews]"
    lappend lines "$pad  [index_line index_2 $loads]"
    lappend lines "$pad  values ( \\"
    set rows {}
    foreach row $table {
        lappend rows "$pad    \"[join [lmap value $row {number $value}] {, }]\""
    }
    lappend lines "[join $rows ", \\\n"] \\"
    lappend lines "$pad  );"
    lappend lines "$pad\}"
}

# ---- library -----------------------------------------------------------------

# Template names per grid: the first grid of the library keeps the kit's names,
# and any other grid is numbered after it
proc ::ogsp::liberty::templates {results} {
    set grids {}
    foreach name [dict get $results order] {
        set grid [list [dict get $results cells $name slews] [dict get $results cells $name loads]]
        if {$grid ni $grids} {
            lappend grids $grid
        }
    }
    set templates {}
    set index 0
    foreach grid $grids {
        lassign $grid slews loads
        incr index
        set size [llength $slews]x[llength $loads]ds$index
        dict set templates $grid [list TIMING_DELAY_$size POWER_$size]
    }
    return $templates
}

proc ::ogsp::liberty::header {corner title} {
    variable templates
    set name [dict get $corner name]
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    set lines [list \
        "/* ${title}_$name.lib : written by ogsparse views all from its own ngspice runs */" \
        "" \
        "library (${title}_$name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.006;" \
        "  default_input_pin_cap : 0.006;" \
        "  default_leakage_power_density : 0;" \
        "  default_max_capacitance : 0.3;" \
        "  default_max_fanout : 8;" \
        "  default_max_transition : 2.5074;" \
        "  default_output_pin_cap : 0;" \
        "  in_place_swap_mode : match_footprint;" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $name;"]
    lappend lines {*}[driver_lines $corner [lindex [dict keys $templates] 0 0]]
    dict for {grid names} $templates {
        lassign $grid slews loads
        lassign $names delayTemplate powerTemplate
        lappend lines \
            "  power_lut_template ($powerTemplate) \{" \
            "    variable_1 : input_transition_time;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    [index_line index_1 $slews]" \
            "    [index_line index_2 $loads]" \
            "  \}" \
            "  lu_table_template ($delayTemplate) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    [index_line index_1 $slews]" \
            "    [index_line index_2 $loads]" \
            "  \}"
    }
    return $lines
}

# The driver edges that every input was characterised with, each time in ns
# from the edge's start for each slew index
proc ::ogsp::liberty::driver_lines {corner slews} {
    set edges [::ogsp::char::edges $corner]
    set name [dict get $edges cell]
    set shares [dict get $edges shares]
    set lines [list \
        "  lu_table_template (driver_waveform_template) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : normalized_voltage;" \
        "    [index_line index_1 $slews]" \
        "    [index_line index_2 $shares]" \
        "  \}"]
    foreach which {rise fall} {
        lappend lines "  normalized_driver_waveform (driver_waveform_template) \{" \
            "    driver_waveform_name : \"${name}_$which\";" \
            "    [index_line index_1 $slews]" \
            "    [index_line index_2 $shares]" \
            "    values ( \\"
        set rows {}
        foreach slew $slews {
            lappend rows "      \"[join [lmap time [dict get $edges $which] {number [expr {$time * $slew}]}] {, }]\""
        }
        lappend lines "[join $rows ", \\\n"] \\" "    );" "  \}"
    }
    return $lines
}

# Timing groups of one arc: each condition of a non-unate arc with its when,
# then the arc over every side state
proc ::ogsp::liberty::arc_parts {arc} {
    set parts {}
    if {[dict exists $arc conditions]} {
        lappend parts {*}[dict get $arc conditions]
    }
    lappend parts $arc
    return $parts
}

proc ::ogsp::liberty::cell_lines {info {driver ""}} {
    variable templates
    set slews [dict get $info slews]
    set loads [dict get $info loads]
    lassign [dict get $templates [list $slews $loads]] delayTemplate powerTemplate
    set name [dict get $info name]
    set lines [list \
        "  cell ($name) \{" \
        "    area : [number [dict get $info area]];" \
        "    cell_footprint : \"[dict get $info footprint]\";" \
        "    cell_leakage_power : [number [dict get $info cell_leakage]];"]

    # leakage states
    foreach state [dict get $info leakage] {
        lappend lines "    leakage_power () \{"
        lappend lines "      value : [number [dict get $state value]];"
        lappend lines "      when : \"[dict get $state when]\";"
        lappend lines "    \}"
    }

    # outputs
    foreach output [dict get $info outputs] {
        lappend lines "    pin ($output) \{"
        lappend lines "      direction : \"output\";"
        lappend lines "      function : \"[dict get $info function $output]\";"
        lappend lines "      min_capacitance : 0.001;"
        lappend lines "      max_capacitance : [number [lindex $loads end]];"
        foreach arc [dict get $info arcs] {
            if {[dict get $arc pin] ne $output} {
                continue
            }
            foreach part [arc_parts $arc] {
                lappend lines "      timing () \{"
                lappend lines "        related_pin : \"[dict get $arc related_pin]\";"
                lappend lines "        timing_sense : [dict get $part sense];"
                lappend lines "        timing_type : combinational;"
                if {[dict exists $part when]} {
                    lappend lines "        when : \"[dict get $part when]\";"
                }
                foreach group {cell_rise rise_transition cell_fall fall_transition} {
                    table lines 8 $group $delayTemplate [dict get $part $group] $slews $loads
                }
                lappend lines "      \}"
            }
        }
        foreach arc [dict get $info arcs] {
            if {[dict get $arc pin] ne $output} {
                continue
            }
            foreach part [arc_parts $arc] {
                lappend lines "      internal_power () \{"
                lappend lines "        related_pin : \"[dict get $arc related_pin]\";"
                if {[dict exists $part when]} {
                    lappend lines "        when : \"[dict get $part when]\";"
                }
                foreach group {rise_power fall_power} {
                    table lines 8 $group $powerTemplate [dict get $part $group] $slews $loads
                }
                lappend lines "      \}"
            }
        }
        lappend lines "    \}"
    }

    # inputs
    foreach input [dict get $info inputs] {
        set pin [dict get $info pins $input]
        lappend lines "    pin ($input) \{"
        lappend lines "      direction : \"input\";"
        lappend lines "      max_transition : 2.5074;"
        lappend lines "      capacitance : [number [dict get $pin capacitance]];"
        lappend lines "      rise_capacitance : [number [dict get $pin rise_capacitance]];"
        lappend lines "      fall_capacitance : [number [dict get $pin fall_capacitance]];"
        if {$driver ne ""} {
            lappend lines "      driver_waveform_rise : \"${driver}_rise\";"
            lappend lines "      driver_waveform_fall : \"${driver}_fall\";"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

proc ::ogsp::liberty::write {path corner results {title ogsparse}} {
    variable templates [templates $results]
    set lines [header $corner $title]
    set driver [dict get [::ogsp::char::edges $corner] cell]
    foreach name [dict get $results order] {
        lappend lines {*}[cell_lines [dict get $results cells $name] $driver]
    }
    lappend lines "\}"

    file mkdir [file dirname $path]
    set temporary $path.[pid].part
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
    return $path
}
