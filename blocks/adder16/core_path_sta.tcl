# ------------------------------------------------------------------------------
# core_path_sta.tcl : worst core path of adder16 in OpenSTA
# ------------------------------------------------------------------------------
# Usage: sta -no_init -exit core_path_sta.tcl, inputs in CORE_PATH_* (core_path.tcl)

proc stop {message} {
    puts "core_path_error: $message"
    exit 1
}

proc setting {name {default ""}} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    if {$default eq ""} {
        stop "$name is not set"
    }
    return $default
}

# ---- inputs --------------------------------------------------------------------

set libertyFiles [setting CORE_PATH_LIBERTY]
set netlist      [setting CORE_PATH_NETLIST]
set top          [setting CORE_PATH_TOP]
set sdc          [setting CORE_PATH_SDC]
set spef         [expr {[info exists env(CORE_PATH_SPEF)] ? $env(CORE_PATH_SPEF) : ""}]
set startPins    [setting CORE_PATH_STARTS sg13g2_dlhq_1/Q]
set endPins      [setting CORE_PATH_ENDS {sg13g2_dllrq_1/D ogsp_dlln_1/D}]
set limit        [setting CORE_PATH_LIMIT 20000]

foreach path [concat $libertyFiles [list $netlist $sdc] [expr {$spef eq "" ? {} : [list $spef]}]] {
    if {![file readable $path]} {
        stop "cannot read $path"
    }
}
if {![string is integer -strict $limit] || $limit < 1} {
    stop "CORE_PATH_LIMIT must be a whole number above zero, not '$limit'"
}

# ---- design --------------------------------------------------------------------

foreach path $libertyFiles {
    read_liberty $path
}
read_verilog $netlist
link_design $top

# Every instance must be a Liberty cell, because a black box would cut a path
# without a word from the timer.
foreach instance [get_cells *] {
    if {[get_property $instance liberty_cell] eq "NULL"} {
        stop "instance [get_full_name $instance] has cell [get_property $instance ref_name], which no Liberty holds"
    }
}

read_sdc $sdc
if {$spef ne ""} {
    read_spef $spef
}
report_units

# ---- latch pins ----------------------------------------------------------------

# Pins named cell/pin in a list, on every instance of those cells
proc latch_pins {list} {
    set wanted {}
    foreach item $list {
        lassign [split $item /] cell pin
        dict lappend wanted $cell $pin
    }
    set pins {}
    foreach instance [get_cells *] {
        set cell [get_property $instance ref_name]
        if {![dict exists $wanted $cell]} {
            continue
        }
        foreach pin [get_pins -of_objects $instance] {
            if {[get_property $pin lib_pin_name] in [dict get $wanted $cell]} {
                lappend pins $pin
            }
        }
    }
    return $pins
}

set starts [latch_pins $startPins]
set ends   [latch_pins $endPins]
if {![llength $starts]} {
    stop "$netlist has no start pin among $startPins"
}
if {![llength $ends]} {
    stop "$netlist has no end pin among $endPins"
}

# ---- greatest difference -------------------------------------------------------

# Every path through each start pin is enumerated, rise and fall variants and
# every arc of a multi-arc cell included, because the worst slack need not lie
# on the greatest difference: the start latches open at different times, and an
# end latch that borrows gives equal slacks.
proc paths_through {start} {
    global ends limit
    return [find_timing_paths -through $start -to $ends -unconstrained \
        -group_path_count $limit -endpoint_path_count $limit]
}

proc difference {pathEnd startName} {
    set points [get_property $pathEnd points]
    set startArrival ""
    foreach point $points {
        if {[get_full_name [get_property $point pin]] eq $startName} {
            set startArrival [get_property $point arrival]
        }
    }
    if {$startArrival eq ""} {
        stop "a path through $startName does not list it"
    }
    set last [lindex $points end]
    set delay [expr {[get_property $last arrival] - $startArrival}]
    return [list $delay [get_full_name [get_property $last pin]]]
}

set count 0
set best ""
set bestDelay ""
foreach start $starts {
    set startName [get_full_name $start]
    set found [paths_through $start]
    if {[llength $found] >= $limit} {
        stop "the search through $startName reached its limit of $limit paths"
    }
    set position 0
    foreach pathEnd $found {
        lassign [difference $pathEnd $startName] delay endName
        incr count
        if {$bestDelay eq "" || $delay > $bestDelay} {
            set best [list $start $startName $position $endName]
            set bestDelay $delay
        }
        incr position
    }
}
if {$best eq ""} {
    stop "no path runs from a start pin to an end pin"
}

# The timer frees its path ends at the next search, so the greatest is found
# again before it is reported.
lassign $best start startName position endName
set pathEnd [lindex [paths_through $start] $position]
lassign [difference $pathEnd $startName] delay again
if {$again ne $endName || $delay != $bestDelay} {
    stop "the search through $startName did not repeat"
}

# ---- report --------------------------------------------------------------------

puts "core_path_paths $count"
puts "core_path_start $startName"
puts "core_path_end $endName"
puts [format "core_path_delay %.6f" $bestDelay]
puts "core_path_report_begin"

# report_checks cannot take a chosen path end, so the end goes to the reporter
# behind it, with the options read by its own parser.
set options {-format full -digits 6 -fields {slew cap input_pins} -no_line_splits}
sta::parse_report_path_options core_path options full 0
sta::report_path_end $pathEnd
puts "core_path_report_end"
