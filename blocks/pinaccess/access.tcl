# ------------------------------------------------------------------------------
# access.tcl : pin-access check of the routed array
# ------------------------------------------------------------------------------
# Usage: PINACCESS_ODB=... PINACCESS_PLACE=... PINACCESS_DRC=... PINACCESS_LOG=...
#        PINACCESS_TABLE=... openroad -no_init -no_splash -exit access.tcl

source [file join [file dirname [file normalize [info script]]] reports.tcl]

set orientNames {R0 N MY FN MX FS R180 S}
set orientOrder {N FN FS S}

proc pinaccess::signal_iterms {inst} {
    set iterms {}
    foreach iterm [$inst getITerms] {
        if {[[$iterm getMTerm] getSigType] eq "SIGNAL"} {
            lappend iterms $iterm
        }
    }
    return $iterms
}

# Access points that the router stored, counted by "master pin"
proc pinaccess::stored_counts {block} {
    set counts {}
    foreach point [$block getAccessPoints] {
        set mpin [$point getMPin]
        if {$mpin eq "NULL"} {
            continue
        }
        set mterm [$mpin getMTerm]
        dict incr counts "[[$mterm getMaster] getName] [$mterm getName]"
    }
    return $counts
}

proc pinaccess::check {} {
    global orientNames orientOrder

    # ---- inputs ----------------------------------------------------------------

    foreach name {ODB PLACE DRC LOG TABLE} {
        if {![info exists ::env(PINACCESS_$name)] || $::env(PINACCESS_$name) eq ""} {
            fail "PINACCESS_$name is not set"
        }
    }
    set tablePath $::env(PINACCESS_TABLE)
    file delete $tablePath
    if {[info commands ::ord::get_db] eq ""} {
        fail "access.tcl runs in openroad, which reads the routed database"
    }

    # ---- router's log and report ------------------------------------------------

    set logged [read_route_log $::env(PINACCESS_LOG)]
    set violations [read_drc $::env(PINACCESS_DRC)]
    if {[llength $violations]} {
        lassign [lindex $violations 0] type layer box
        fail "the route DRC report holds [plural [llength $violations] violation], the first a $type\
            on $layer at ($box)"
    }
    if {$logged != 0} {
        fail "the route log ends with [plural $logged violation], but the route DRC report holds none"
    }

    # ---- placement ---------------------------------------------------------------

    set expected {}
    foreach line [split [read_text $::env(PINACCESS_PLACE) placement] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {[llength $line] != 5 || [lindex $line 4] ni $orientOrder} {
            fail "cannot read '$line' in $::env(PINACCESS_PLACE)"
        }
        dict set expected [lindex $line 0] [lrange $line 1 end]
    }
    if {![dict size $expected]} {
        fail "$::env(PINACCESS_PLACE) places no instance"
    }

    if {![file readable $::env(PINACCESS_ODB)]} {
        fail "the routed database $::env(PINACCESS_ODB) is missing"
    }
    if {[catch {read_db $::env(PINACCESS_ODB)} message]} {
        fail "cannot read $::env(PINACCESS_ODB): $message"
    }
    set block [ord::get_db_block]

    # Rows of the lowest site placed, which is the single-height one
    set single ""
    dict for {name place} $expected {
        set site [[[ord::get_db] findMaster [lindex $place 0]] getSite]
        if {$single eq "" || [$site getHeight] < [$single getHeight]} {
            set single $site
        }
    }
    set rowYs {}
    set coreX ""
    set siteWidth ""
    foreach row [$block getRows] {
        set site [$row getSite]
        if {[$site getName] ne [$single getName]} {
            continue
        }
        lassign [$row getOrigin] x y
        lappend rowYs $y
        if {$coreX eq "" || $x < $coreX} {
            set coreX $x
        }
        set siteWidth [$site getWidth]
    }
    set rowYs [lsort -integer -unique $rowYs]

    # Each orientation of each master maps to the router's access classes
    set classes {}
    dict for {name place} $expected {
        lassign $place master index site orientation
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            fail "$name is not in the routed database"
        }
        set found [dict get $orientNames [$inst getOrient]]
        set where [list [expr {$coreX + $site * $siteWidth}] [lindex $rowYs $index]]
        if {[[$inst getMaster] getName] ne $master || $found ne $orientation
                || [$inst getLocation] ne $where || [$inst getPlacementStatus] ne "FIRM"} {
            fail "$name is [[$inst getMaster] getName] [$inst getPlacementStatus] $found at\
                ([$inst getLocation]), not $master FIRM $orientation at ($where)"
        }
        foreach iterm [signal_iterms $inst] {
            if {![llength [$iterm getPrefAccessPoints]]} {
                fail "$name ($master, $orientation) pin [[$iterm getMTerm] getName] has no access point\
                    chosen by the router"
            }
        }
        dict set classes $master $orientation [$inst getPinAccessIdx] 1
    }
    if {![design_is_routed]} {
        fail "the routed database has unrouted nets"
    }

    # ---- access points per class -----------------------------------------------

    # A class's own points are found by clearing that class from each master
    # in turn and counting what goes. The database is only read from disk and
    # is never written back.
    set perClass {}
    set before [stored_counts $block]
    dict for {master orientations} $classes {
        set indices [lsort -integer -unique [concat {*}[lmap {orientation used} $orientations {
            dict keys $used
        }]]]
        set dbMaster [[ord::get_db] findMaster $master]
        foreach index $indices {
            $dbMaster clearPinAccess $index
            set after [stored_counts $block]
            foreach mterm [$dbMaster getMTerms] {
                if {[$mterm getSigType] ne "SIGNAL"} {
                    continue
                }
                set key "$master [$mterm getName]"
                set was [expr {[dict exists $before $key] ? [dict get $before $key] : 0}]
                set left [expr {[dict exists $after $key] ? [dict get $after $key] : 0}]
                dict set perClass $key $index [expr {$was - $left}]
            }
            set before $after
        }
    }

    set rows {}
    foreach master [dict keys $classes] {
        if {![string match ogsp_* $master]} {
            continue
        }
        set dbMaster [[ord::get_db] findMaster $master]
        foreach mterm [$dbMaster getMTerms] {
            if {[$mterm getSigType] ne "SIGNAL"} {
                continue
            }
            set key "$master [$mterm getName]"
            set row [list $master [$mterm getName]]
            foreach orientation $orientOrder {
                if {![dict exists $classes $master $orientation]} {
                    # A double-height cell stands only on unflipped row pairs
                    if {[$dbMaster getHeight] > [$single getHeight] && $orientation in {FS S}} {
                        lappend row -
                        continue
                    }
                    fail "$master is never placed $orientation"
                }
                set pairs [lmap index [dict keys [dict get $classes $master $orientation]] {
                    list $index [dict get $perClass $key $index]
                }]
                set count [least $pairs]
                if {$count == 0} {
                    fail "$master pin [$mterm getName] has no access point in $orientation"
                }
                lappend row $count
            }
            lappend rows $row
        }
    }

    # Kit neighbours count too, though the table lists the ogsp cells only
    dict for {key byClass} $perClass {
        dict for {index count} $byClass {
            if {$count == 0} {
                fail "$key has no access point in access class $index"
            }
        }
    }

    # ---- table -------------------------------------------------------------------

    set lines {}
    lappend lines [format "%-12s %-8s %4s %4s %4s %4s" cell pin {*}$orientOrder]
    foreach row $rows {
        lappend lines [format "%-12s %-8s %4s %4s %4s %4s" {*}$row]
    }
    lappend lines ""
    lappend lines "route DRC violations: 0"
    set temporary $tablePath.[pid]
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $tablePath
    puts [join $lines \n]
}

if {[catch {pinaccess::check} message options]} {
    if {[dict get $options -errorcode] eq "PINACCESS"} {
        puts stderr "access: $message"
    } else {
        puts stderr "access: [lindex [split $message \n] 0]"
    }
    exit 1
}
exit 0
