# ------------------------------------------------------------------------------
# datasheet.tcl : one-page Markdown datasheet of a cell
# ------------------------------------------------------------------------------

# Index of the middle grid point, where the key figures are read
proc ::ogsp::middle {values} {
    return [expr {[llength $values] / 2}]
}

proc ::ogsp::table_value {table row column} {
    return [lindex [lindex $table $row] $column]
}

proc ::ogsp::datasheet {info results} {
    variable corners
    variable typical
    set cell [dict get $info name]
    set lines {}
    lappend lines "# $cell" ""
    lappend lines "[dict get $info summary]. The cell is [format %.2f [dict get $info width]] um wide\
        and [format %.2f [dict get $info height]] um high on CoreSite, an area of\
        [format %.4f [dict get $info area]] um2. Its rails and pins are on Metal1."
    lappend lines ""
    lappend lines "!\[$cell layout\]($cell.png)" ""

    # ---- function
    lappend lines "## 1 Function" ""
    lappend lines "The outputs are given by the expressions in the following table." ""
    lappend lines "| Output | Function |" "|---|---|"
    foreach {pin expression} [dict get $info function] {
        lappend lines "| $pin | [string map {| \\|} $expression] |"
    }
    lappend lines ""

    # ---- pins
    set typ [dict get $results $typical cells $cell]
    lappend lines "## 2 Pins" ""
    lappend lines "The pins and their capacitance at the typical corner are listed in the following table." ""
    lappend lines "| Pin | Direction | Capacitance (fF) |" "|---|---|---|"
    foreach pin [dict get $info ports] {
        if {$pin in [dict get $info inputs]} {
            set capacitance [format %.2f [expr {1000.0 * [dict get $typ pins $pin capacitance]}]]
            lappend lines "| $pin | input | $capacitance |"
        } elseif {$pin in [dict get $info outputs]} {
            lappend lines "| $pin | output | |"
        } else {
            lappend lines "| $pin | supply | |"
        }
    }
    lappend lines ""

    # ---- key figures
    set slews [dict get $typ slews]
    set loads [dict get $typ loads]
    set row [middle $slews]
    set column [middle $loads]
    lappend lines "## 3 Key figures" ""
    lappend lines "The figures in the following table come from the Liberty files that\
        `views all` characterised on the netlist written by `signoff extract`.\
        Delays are the worst arc at [format %g [expr {1000 * [lindex $slews $row]}]] ps input slew and\
        [format %g [expr {1000 * [lindex $loads $column]}]] fF load. Leakage is the mean over all input states." ""
    lappend lines "| Corner | Worst rise delay (ps) | Worst fall delay (ps) | Leakage (pW) |" "|---|---|---|---|"
    foreach {name corner} $corners {
        set entry [dict get $results $name cells $cell]
        set rise 0
        set fall 0
        foreach arc [dict get $entry arcs] {
            set rise [expr {max($rise, [table_value [dict get $arc cell_rise] $row $column])}]
            set fall [expr {max($fall, [table_value [dict get $arc cell_fall] $row $column])}]
        }
        lappend lines [format "| %s | %.1f | %.1f | %.1f |" $name [expr {1000 * $rise}] \
            [expr {1000 * $fall}] [dict get $entry cell_leakage]]
    }
    lappend lines ""
    lappend lines "This page is written by `tclsh ogsparse.tcl views all`." ""
    return [join $lines \n]
}
