# ------------------------------------------------------------------------------
# area.tcl : cell area of a placed adder, by group
# ------------------------------------------------------------------------------
# Usage: tclsh blocks/adder16/area.tcl -def FILE -lef FILE ?-lef FILE ...? ?-out FILE?

proc fail {message} {
    puts stderr "area: $message"
    exit 1
}

# Groups by instance name, first match wins. Fill and decap cells hold no
# logic and are left out.
set groups {
    fill            {^FILLER_}
    core            {^(pg|half_sum|merge|csum|select|low_sum)_}
    core_latch      {^core_latch_}
    input_latch     {^input_latch_}
    compressor      {^compressor_}
    output_latch    {^output_latch_}
    tie             {^tie_high}
    clock_tree      {^(clkbuf|clkload)}
    port_buffer     {^(input|output)\d+$}
    other           {.}
}

# ---- options -------------------------------------------------------------------

set def ""
set lefs {}
set out ""
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {name value} $argv {
    switch -- $name {
        -def { set def $value }
        -lef { lappend lefs $value }
        -out { set out $value }
        default { fail "unknown option $name (known: -def, -lef, -out)" }
    }
}
if {$def eq "" || ![llength $lefs]} {
    fail "both -def and -lef are needed"
}
foreach path [list $def {*}$lefs] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---- macro sizes -----------------------------------------------------------------

set sizes {}
foreach path $lefs {
    set macro ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            MACRO { set macro [lindex $words 1] }
            SIZE {
                if {$macro eq ""} {
                    continue
                }
                lassign $words - width by height
                if {$by ne "BY" || ![string is double -strict $width] \
                        || ![string is double -strict $height]} {
                    fail "$path:$number: cannot read the size of $macro"
                }
                dict set sizes $macro [expr {$width * $height}]
            }
            END {
                if {[lindex $words 1] eq $macro} {
                    set macro ""
                }
            }
        }
    }
}

# ---- components ----------------------------------------------------------------

set text [read_text $def]
if {![regexp {(?n)^UNITS DISTANCE MICRONS (\d+)} $text]} {
    fail "$def has no UNITS line"
}
if {![regexp {(?s)\nCOMPONENTS (\d+) ;(.*?)\nEND COMPONENTS} $text -> declared body]} {
    fail "$def has no COMPONENTS section"
}
set areas {}
set counts {}
foreach {group pattern} $groups {
    dict set areas $group 0.0
    dict set counts $group 0
}
set found 0
foreach statement [split $body ";"] {
    set statement [string trim $statement]
    if {$statement eq ""} {
        continue
    }
    if {![regexp {^-\s+(\S+)\s+(\S+)} $statement -> name master]} {
        fail "$def: cannot read the component '[string range $statement 0 60]'"
    }
    incr found
    if {![dict exists $sizes $master]} {
        fail "$def: $name is a $master, which no LEF gives"
    }
    foreach {group pattern} $groups {
        if {[regexp $pattern $name]} {
            dict set areas $group [expr {[dict get $areas $group] + [dict get $sizes $master]}]
            dict incr counts $group
            break
        }
    }
}
if {$found != $declared} {
    fail "$def declares $declared components and holds $found"
}

# ---- report --------------------------------------------------------------------

set total 0.0
set lines [list [format "%-14s %6s %10s" group cells area_um2]]
foreach {group pattern} $groups {
    if {$group eq "fill"} {
        continue
    }
    set total [expr {$total + [dict get $areas $group]}]
    lappend lines [format "%-14s %6d %10.2f" $group [dict get $counts $group] [dict get $areas $group]]
}
lappend lines [format "%-14s %6d %10.2f" block [expr {$found - [dict get $counts fill]}] $total]
lappend lines [format "%-14s %6d %10.2f" fill [dict get $counts fill] [dict get $areas fill]]

if {$out eq ""} {
    puts [join $lines \n]
} else {
    set temporary $out.[pid]
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $out
    puts [join $lines \n]
}
