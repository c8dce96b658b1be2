# ------------------------------------------------------------------------------
# cells.test : schematic reading and sizing limits
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testRoot lib ogsparse.tcl]

set info [::ogsp::cell_info ogsp_cm2_1]
set limits [::ogsp::width_limits]
set wnMax [dict get $limits n]
set wpMax [dict get $limits p]
set wMin [dict get $limits w_min]

proc sizing_error {args} {
    if {[catch {::ogsp::sized_devices $::info {*}$args} message]} {
        return $message
    }
    return ok
}

proc cdl_error {text} {
    set path [makeFile $text broken.cdl]
    set status [catch {::ogsp::read_cdl $path ogsp_broken} message]
    removeFile broken.cdl
    return [list $status $message]
}

# ---- CDL reading ---------------------------------------------------------------

test cdl-read "ports in order and devices with sizes in microns" -body {
    set first [lindex [dict get $info devices] 0]
    list [dict get $info ports] [dict get $first name] [dict get $first kind] \
        [dict get $first w] [dict get $first l]
} -result {{GG_N GP_N G_N P_N GPREV_N PPREV_N VDD VSS} MN0 n 0.74 0.13}

test cdl-garbled-line "a line that is no device stops the read" -body {
    cdl_error ".SUBCKT ogsp_broken Y A VDD VSS\nR1 Y A 1k\n.ENDS\n"
} -match glob -result {1 {*cannot read 'R1 Y A 1k'}}

test cdl-other-model "a device of another kit is refused" -body {
    cdl_error ".SUBCKT ogsp_broken Y A VDD VSS\nMN0 Y A VSS VSS nfet_01v8 w=1u l=0.15u\n.ENDS\n"
} -match glob -result {1 {*MN0 uses nfet_01v8, not an sg13_lv device}}

test cdl-missing-width "a device without w is refused" -body {
    cdl_error ".SUBCKT ogsp_broken Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos l=130.00n\n.ENDS\n"
} -match glob -result {1 {*MN0 has no w}}

test cdl-garbled-size "a size that is no length is refused" -body {
    cdl_error ".SUBCKT ogsp_broken Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=wide l=130.00n\n.ENDS\n"
} -match glob -result {1 {*size 'wide' is not a length}}

test cdl-missing-cell "a file without the cell is refused" -body {
    cdl_error ".SUBCKT ogsp_other Y A VDD VSS\n.ENDS\n"
} -match glob -result {1 {*no .SUBCKT ogsp_broken}}

test cdl-missing-file "a missing file is refused" -body {
    list [catch {::ogsp::read_cdl [file join [temporaryDirectory] absent.cdl] ogsp_broken} message] $message
} -match glob -result {1 {cannot read *absent.cdl}}

# ---- sizing limits ---------------------------------------------------------------

test sizing-at-limits "the largest one-finger widths and the least width are drawn" -body {
    list [sizing_error $wnMax $wpMax 0.13] [sizing_error $wMin $wMin 0.13]
} -result {ok ok}

test sizing-past-n "an n width 5 nm past the row's limit is refused" -body {
    sizing_error [expr {$wnMax + 0.005}] 1.12 0.13
} -match glob -result {MN0 would be * um wide, above the * um that one finger gets in the row}

test sizing-past-p "a p width 5 nm past the row's limit is refused" -body {
    sizing_error 0.74 [expr {$wpMax + 0.005}] 0.13
} -match glob -result {MP0 would be * um wide, above the * um that one finger gets in the row}

test sizing-below-least "a width 5 nm below the least width is refused" -body {
    sizing_error [expr {$wMin - 0.005}] 1.12 0.13
} -match glob -result {MN0 would be * um wide, below the * um least width}

test sizing-scale "widths scale from the library sizing on the 5 nm grid" -body {
    set sizes [::ogsp::sized_devices $info 0.9 1.0 0.13]
    list [dict get $sizes MN0 w] [dict get $sizes MP0 w] [dict get $sizes MP0 l]
} -result {0.900 1.000 0.130}

test sizing-length-only-sidepath "-l leaves devices off the sidepath at their length" -body {
    set sizes [::ogsp::sized_devices $info 0.74 1.12 0.26]
    dict get $sizes MN0 l
} -result 0.130

test sizing-sidepath-length "-l sets a sidepath device and stops 5 nm past the longest channel" -body {
    set sidepath $info
    dict set sidepath sidepath {MN0}
    set lMax [dict get $limits l_max]
    list [dict get [::ogsp::sized_devices $sidepath 0.74 1.12 0.26] MN0 l] \
        [catch {::ogsp::sized_devices $sidepath 0.74 1.12 $lMax}] \
        [catch {::ogsp::sized_devices $sidepath 0.74 1.12 [expr {$lMax + 0.005}]} message] $message
} -match glob -result {0.260 0 1 {MN0 would be * um long, above the * um longest channel}}

cleanupTests
