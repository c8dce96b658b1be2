# ------------------------------------------------------------------------------
# cells.tcl : cell lookup, schematic reading and sizing
# ------------------------------------------------------------------------------

# ---- lookup ------------------------------------------------------------------

proc ::ogsp::resolve_cell {name} {
    variable library
    set full $name
    if {![string match ogsp_* $full]} {
        set full ogsp_$name
    }
    if {$full ni $library} {
        set short [lmap cell $library {string range $cell 5 end}]
        fail "unknown cell '$name' (the library holds [join $short {, }])"
    }
    return $full
}

proc ::ogsp::cell_dir {cell} {
    variable root
    return [file join $root cells $cell]
}

# Reads cell.tcl and the cell's CDL into one dict
proc ::ogsp::cell_info {cell} {
    set folder [cell_dir $cell]
    set description [file join $folder cell.tcl]
    if {![file readable $description]} {
        fail "$cell has no cell.tcl"
    }
    set reader [interp create -safe]
    interp expose $reader source
    if {[catch {$reader eval [list source $description]} message]} {
        interp delete $reader
        fail "$description: $message"
    }
    set info [$reader eval {set cell}]
    interp delete $reader

    set cdl [file join $folder $cell.cdl]
    lassign [read_cdl $cdl $cell] ports devices
    dict set info ports $ports
    dict set info devices $devices
    dict set info cdl $cdl
    dict set info layout [file join $folder $cell.tcl]
    foreach pin [concat [dict get $info inputs] [dict get $info outputs]] {
        if {$pin ni $ports} {
            fail "$cdl: pin $pin of cell.tcl is not a port of $cell"
        }
    }
    return $info
}

# ---- CDL ---------------------------------------------------------------------

proc ::ogsp::cdl_length {value path} {
    if {![regexp {^([0-9.]+)([un]?)$} $value -> number unit] || ![string is double -strict $number]} {
        fail "$path: size '$value' is not a length"
    }
    switch -- $unit {
        n       { return [expr {$number / 1000.0}] }
        default { return [expr {double($number)}] }
    }
}

# Returns {ports devices}. A device is a dict of name, nets, model, kind, w and l
# in microns. Any line that is not understood stops the read.
proc ::ogsp::read_cdl {path cell} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set ports ""
    set devices {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq ".SUBCKT"} {
            if {[lindex $words 1] eq $cell} {
                set ports [lrange $words 2 end]
                set inside 1
            }
            continue
        }
        if {$keyword eq ".ENDS"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {![string match {[Mm]*} [lindex $words 0]] || [llength $words] < 6} {
            fail "$path: cannot read '$line'"
        }
        lassign $words name drain gate source bulk model
        switch -- $model {
            sg13_lv_nmos { set kind n }
            sg13_lv_pmos { set kind p }
            default      { fail "$path: $name uses $model, not an sg13_lv device" }
        }
        set device [dict create name $name nets [list $drain $gate $source $bulk] \
            model $model kind $kind]
        foreach parameter [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $parameter -> key value]} {
                fail "$path: cannot read '$parameter' of $name"
            }
            dict set device [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                fail "$path: $name has no $key"
            }
            dict set device $key [cdl_length [dict get $device $key] $path]
        }
        lappend devices $device
    }
    if {$ports eq ""} {
        fail "$path: no .SUBCKT $cell"
    }
    if {![llength $devices]} {
        fail "$path: $cell has no devices"
    }
    return [list $ports $devices]
}

# ---- sizing ------------------------------------------------------------------

proc ::ogsp::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Row limits from the drawing procedures, read in a child interpreter so that
# nothing of Magic's is needed here
proc ::ogsp::width_limits {} {
    variable root
    variable limits
    if {[info exists limits]} {
        return $limits
    }
    set reader [interp create]
    set status [catch {
        $reader eval [list source [file join $root tech template.tcl.out]]
        $reader eval [list source [file join $root lib magic draw.tcl]]
        $reader eval {::ogsp::draw::width_limits $template}
    } result]
    interp delete $reader
    if {$status} {
        fail "cannot read the row's width limits: $result"
    }
    set limits $result
    return $limits
}

# Device sizes for -wn, -wp and -l. Widths scale with the unit width of their
# kind; -l sets the length of sidepath devices only. A cell whose widest device
# overflows one finger is drawn with two fingers on every device, so each total
# is snapped to a whole number of 5 nm steps per finger. A finger narrower than
# a contact is drawn with contact pads, so fingers have a least width of their
# own, below the least width of a one-finger device.
proc ::ogsp::sized_devices {info wn wp length} {
    set defaults [dict get $info sizing]
    set limits [width_limits]

    # Widths on the 5 nm grid
    set widths {}
    set fingers 1
    foreach device [dict get $info devices] {
        set kind [dict get $device kind]
        set unit [expr {$kind eq "n" ? $wn : $wp}]
        set width [expr {int(round([dict get $device w] * $unit / [dict get $defaults w$kind] / 0.005)) * 5}]
        dict set widths [dict get $device name] $width
        if {$width > round([dict get $limits $kind] * 1000.0)} {
            set fingers 2
        }
    }

    # Totals in whole fingers, halves rounded up
    set step [expr {5 * $fingers}]
    set sizes {}
    foreach device [dict get $info devices] {
        set name [dict get $device name]
        set kind [dict get $device kind]
        set width [dict get $widths $name]
        set total [expr {($width + $step / 2) / $step * $step}]
        set finger [expr {$total / $fingers}]
        set channel [snap [dict get $device l]]
        if {$name in [dict get $info sidepath]} {
            set channel [snap $length]
        }
        set least [expr {round([dict get $limits w_min] * 1000.0)}]
        if {$fingers == 1 && $width < $least} {
            fail "$name would be [microns $width] um wide, below the [format %g [dict get $limits w_min]] um least width"
        }
        if {$width > round([dict get $limits ${kind}_max] * 1000.0)} {
            fail "$name would be [microns $width] um wide, above the [format %g [dict get $limits ${kind}_max]] um that two fingers get in the row"
        }
        if {$finger < round([dict get $limits finger_min] * 1000.0)} {
            fail "$name would be drawn as fingers of [microns $finger] um, below the [format %g [dict get $limits finger_min]] um least finger width"
        }
        if {$channel > [dict get $limits l_max]} {
            fail "$name would be [format %.3f $channel] um long, above the [format %g [dict get $limits l_max]] um longest channel"
        }
        dict set sizes $name [dict create w [microns $total] l $channel ng $fingers]
    }
    return $sizes
}

proc ::ogsp::microns {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

proc ::ogsp::check_sizing {wn wp length} {
    positive_number -wn $wn
    positive_number -wp $wp
    positive_number -l $length
    if {$length < 0.13 - 1e-9} {
        fail "-l must be at least 0.13 um, the least sg13_lv channel length, not $length"
    }
    set longest [dict get [width_limits] l_max]
    if {$length > $longest + 1e-9} {
        fail "-l must be at most [format %g $longest] um, the longest channel the layouts draw, not $length"
    }
}

proc ::ogsp::nanometres {value} {
    return [format %.2fn [expr {$value * 1000.0}]]
}

# The cell's CDL with every device's w, l and ng replaced by its sizing. The
# width stays the total over all fingers, as the kit's own CDL writes it.
proc ::ogsp::sized_cdl {info sizes} {
    set lines {}
    set cell [dict get $info name]
    foreach line [split [read_file [dict get $info cdl]] \n] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {[dict exists $sizes $name]} {
            set size [dict get $sizes $name]
            regsub {\mw=\S+} $line "w=[nanometres [dict get $size w]]" line
            regsub {\ml=\S+} $line "l=[nanometres [dict get $size l]]" line
            if {![regsub {\mng=\S+} $line "ng=[dict get $size ng]" line]} {
                append line " ng=[dict get $size ng]"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}
