# ------------------------------------------------------------------------------
# place.tcl : fixed placement of the array on rows of known flip
# ------------------------------------------------------------------------------

if {![info exists ::env(PINACCESS_PLACE)] || ![file readable $::env(PINACCESS_PLACE)]} {
    utl::error FLW 900 "pinaccess: PINACCESS_PLACE names no readable placement"
}
set placePath $::env(PINACCESS_PLACE)
set block [ord::get_db_block]
set siteName $::env(PLACE_SITE)

# ---- rows --------------------------------------------------------------------

# Rows of the single site from the bottom, which alternate R0 and MX
set rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq $siteName} {
        lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
}
set rows [lmap entry [lsort -integer -index 0 $rows] {lindex $entry 1}]
if {![llength $rows]} {
    utl::error FLW 901 "pinaccess: the floorplan has no row of $siteName"
}
set siteWidth [[[lindex $rows 0] getSite] getWidth]

# ---- placement ---------------------------------------------------------------

set orients {N R0 FN MY FS MX S R180}
set rowOrients {R0 MX}
set allowed {R0 {N FN} MX {FS S}}
set channel [open $placePath r]
set placed 0
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} {
        continue
    }
    if {[llength $line] != 5 || ![string is digit -strict [lindex $line 2]]
            || ![string is digit -strict [lindex $line 3]] || [lindex $line 4] ni {N FN FS S}} {
        utl::error FLW 908 "pinaccess: cannot read '$line' in $placePath"
    }
    lassign $line name master index site orientation
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        utl::error FLW 902 "pinaccess: $name of $placePath is not in the netlist"
    }
    if {[[$inst getMaster] getName] ne $master} {
        utl::error FLW 903 "pinaccess: $name is [[$inst getMaster] getName], not $master"
    }
    if {$index >= [llength $rows]} {
        utl::error FLW 904 "pinaccess: $name wants row $index of [llength $rows]"
    }
    set row [lindex $rows $index]
    set expected [lindex $rowOrients [expr {$index % 2}]]
    if {[$row getOrient] ne $expected} {
        utl::error FLW 905 "pinaccess: row $index is [$row getOrient], not $expected"
    }
    if {$orientation ni [dict get $allowed $expected]} {
        utl::error FLW 909 "pinaccess: $name is $orientation on row $index, which is $expected"
    }
    lassign [$row getOrigin] x y
    $inst setOrient [dict get $orients $orientation]
    $inst setLocation [expr {$x + $site * $siteWidth}] $y
    $inst setPlacementStatus FIRM
    incr placed
}
close $channel

set loose [expr {[llength [$block getInsts]] - $placed}]
if {$loose} {
    utl::error FLW 906 "pinaccess: $loose instances are not in $placePath"
}
utl::info FLW 907 "pinaccess: $placed instances fixed"
