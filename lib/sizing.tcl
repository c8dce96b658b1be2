# ------------------------------------------------------------------------------
# sizing.tcl : first-stage sizing of a drive-2 cell
# ------------------------------------------------------------------------------

namespace eval ::ogsp::sizing {
    # input ramp (20 to 80%) in ns, and the load as a multiple of the cell's
    # own largest input capacitance
    variable slew   0.05
    variable fanout 4
}

# Largest input capacitance of a characterised cell, pF
proc ::ogsp::sizing::input_capacitance {entry} {
    set largest ""
    dict for {pin figures} [dict get $entry pins] {
        set value [dict get $figures capacitance]
        if {$largest eq "" || $value > $largest} {
            set largest $value
        }
    }
    if {$largest eq ""} {
        error "[dict get $entry name] has no input capacitance"
    }
    return $largest
}

# Worst delay over every arc and edge at the one grid point, ns
proc ::ogsp::sizing::worst_delay {entry} {
    set worst ""
    foreach arc [dict get $entry arcs] {
        foreach group {cell_rise cell_fall} {
            set value [lindex [dict get $arc $group] 0 0]
            if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
                error "[dict get $entry name]: $group of [dict get $arc related_pin] to [dict get $arc pin] is '$value'"
            }
            if {$worst eq "" || $value > $worst} {
                set worst $value
            }
        }
    }
    if {$worst eq ""} {
        error "[dict get $entry name] has no arcs"
    }
    return $worst
}

# The least scale whose worst delay is no worse than the reference's. Each
# candidate is a dict of scale and delay.
proc ::ogsp::sizing::choose {candidates reference} {
    set chosen ""
    foreach candidate $candidates {
        if {[dict get $candidate delay] > $reference} {
            continue
        }
        if {$chosen eq "" || [dict get $candidate scale] < [dict get $chosen scale]} {
            set chosen $candidate
        }
    }
    if {$chosen eq ""} {
        error "no scale reaches the reference delay of [format %.4f $reference] ns"
    }
    return $chosen
}

# A CDL text with the named devices at their base width times the scale,
# rounded to 10 nm so that two equal fingers stay on the 5 nm grid
proc ::ogsp::sizing::scaled_cdl {text devices base scale} {
    set lines {}
    set seen {}
    foreach line [split $text \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {$name in $devices} {
            set kind [string index $name 1]
            set width [expr {round([dict get $base [string tolower $kind]] * $scale * 100) / 100.0}]
            if {![regsub {\mw=\S+} $line [format w=%.2fn [expr {$width * 1000}]] line]} {
                error "$name has no w"
            }
            lappend seen $name
        }
        lappend lines $line
    }
    foreach device $devices {
        if {$device ni $seen} {
            error "the CDL has no device $device"
        }
    }
    return [join $lines \n]
}
