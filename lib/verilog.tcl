# ------------------------------------------------------------------------------
# verilog.tcl : behavioural Verilog model of one cell
# ------------------------------------------------------------------------------

namespace eval ::ogsp::verilog {}

# Verilog expression
proc ::ogsp::verilog::expression {tree {top 1}} {
    set rest [lassign $tree kind]
    switch -- $kind {
        var   { return [lindex $rest 0] }
        const { return "1'b[lindex $rest 0]" }
        not   { return "~[expression [lindex $rest 0] 0]" }
    }
    set operator [dict get {and & or | xor ^} $kind]
    set text "[expression [lindex $rest 0] 0] $operator [expression [lindex $rest 1] 0]"
    return [expr {$top ? $text : "($text)"}]
}

# model writer, cell as dict or name
proc ::ogsp::verilog::write {path cell results} {
    set name [expr {[dict exists $cell name] ? [dict get $cell name] : $cell}]
    if {![dict exists $results cells $name]} {
        error "the results hold no cell $name"
    }
    set info [dict get $results cells $name]
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    set ports [lmap port [dict get $info ports] {
        if {$port ni $inputs && $port ni $outputs} continue
        set port
    }]
    # middle point of the cell's own grid
    set row [expr {[llength [dict get $info slews]] / 2}]
    set column [expr {[llength [dict get $info loads]] / 2}]

    set lines [list \
        "// [string repeat - 78]" \
        "// $name.v : model written by ogsparse views all" \
        "// [string repeat - 78]" \
        "" \
        "`timescale 1ns/1ps" \
        "" \
        "module $name ([join $ports {, }]);"]
    set width [tcl::mathfunc::max {*}[lmap port $ports {string length $port}]]
    foreach port $ports {
        set direction [expr {$port in $inputs ? "input " : "output"}]
        lappend lines "    $direction $port;"
    }

    # function
    lappend lines ""
    foreach output $outputs {
        set tree [::ogsp::liberty::parse [dict get $info function $output]]
        lappend lines "    assign [format %-*s $width $output] = [expression $tree];"
    }

    # path delays
    lappend lines "" "    specify"
    foreach arc [dict get $info arcs] {
        set rise [lindex [dict get $arc cell_rise] $row $column]
        set fall [lindex [dict get $arc cell_fall] $row $column]
        set connection [expr {[dict get $arc sense] eq "non_unate" ? "*>" : "=>"}]
        set route "([dict get $arc related_pin] $connection [dict get $arc pin])"
        lappend lines "        $route = ([::ogsp::liberty::number $rise], [::ogsp::liberty::number $fall]);"
    }
    lappend lines "    endspecify" "" "endmodule" ""

    file mkdir [file dirname $path]
    set temporary $path.[pid].part
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
    return $path
}
