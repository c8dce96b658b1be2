# ------------------------------------------------------------------------------
# cells.test : schematic reading and sizing limits
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testRoot lib ogsparse.tcl]

set info [::ogsp::cell_info ogsp_cm2_1]
set limits [::ogsp::width_limits]
set wnMax [dict get $limits n]
set wpMax [dict get $limits p]
set wnMost [dict get $limits n_max]
set wpMost [dict get $limits p_max]
set wMin [dict get $limits w_min]
set fingerMin [dict get $limits finger_min]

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

test cdl-folded "a two-finger device reads back with its total width and ng" -body {
    set path [makeFile ".SUBCKT ogsp_folded Y A VDD VSS\nMN3 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2\n.ENDS\n" folded.cdl]
    set device [lindex [::ogsp::read_cdl $path ogsp_folded] 1 0]
    removeFile folded.cdl
    list [dict get $device w] [dict get $device ng]
} -result {1.48 2}

test cdl-cm2-2 "the double-drive carry merge reads with cm2_1's ports and folded widths" -body {
    set double [::ogsp::cell_info ogsp_cm2_2]
    set widths [lmap device [dict get $double devices] {
        list [dict get $device w] [dict get $device ng]
    }]
    list [dict get $double ports] [dict get $double sizing] [lsort -unique $widths]
} -result {{GG_N GP_N G_N P_N GPREV_N PPREV_N VDD VSS} {wn 1.48 wp 2.24 l 0.13} {{0.93 2} {1.4 2} {1.48 2} {2.24 2}}}

test cdl-missing-file "a missing file is refused" -body {
    list [catch {::ogsp::read_cdl [file join [temporaryDirectory] absent.cdl] ogsp_broken} message] $message
} -match glob -result {1 {cannot read *absent.cdl}}

# ---- sizing limits ---------------------------------------------------------------

test sizing-at-limits "the largest one-finger widths and the least width are drawn" -body {
    list [sizing_error $wnMax $wpMax 0.13] [sizing_error $wMin $wMin 0.13]
} -result {ok ok}

test sizing-past-n "an n width 5 nm past one finger's room folds every device into two" -body {
    set sizes [::ogsp::sized_devices $info [expr {$wnMax + 0.005}] 1.12 0.13]
    list [dict get $sizes MN0] [dict get $sizes MP0]
} -result {{w 0.970 l 0.130 ng 2} {w 1.120 l 0.130 ng 2}}

test sizing-at-n "an n width at one finger's room stays one finger" -body {
    dict get [::ogsp::sized_devices $info $wnMax 1.12 0.13] MN0
} -result {w 0.960 l 0.130 ng 1}

test sizing-past-p "a p width 5 nm past one finger's room folds, totals on whole fingers" -body {
    set sizes [::ogsp::sized_devices $info 0.74 [expr {$wpMax + 0.005}] 0.13]
    list [dict get $sizes MP0] [dict get $sizes MN0]
} -result {{w 1.250 l 0.130 ng 2} {w 0.740 l 0.130 ng 2}}

test sizing-most "the greatest two-finger widths are drawn" -body {
    set sizes [::ogsp::sized_devices $info $wnMost $wpMost 0.13]
    list [dict get $sizes MN0 w] [dict get $sizes MP0 w] [dict get $sizes MP0 ng]
} -result {1.920 2.480 2}

test sizing-past-most-n "an n width 5 nm past two fingers is refused on one line" -body {
    sizing_error [expr {$wnMost + 0.005}] 1.12 0.13
} -result {MN0 would be 1.925 um wide, above the 1.92 um that two fingers get in the row}

test sizing-past-most-p "a p width 5 nm past two fingers is refused on one line" -body {
    sizing_error 0.74 [expr {$wpMost + 0.005}] 0.13
} -result {MP0 would be 2.485 um wide, above the 2.48 um that two fingers get in the row}

test sizing-least-widths "a device needs a contact's width and a finger the kit's least channel width" -body {
    list $wMin $fingerMin
} -result {0.30 0.15}

test sizing-finger-below-contact "fingers narrower than a contact are drawn" -body {
    dict get [::ogsp::sized_devices $info 1.0 [expr {2 * $wMin - 0.01}] 0.13] MP0
} -result {w 0.590 l 0.130 ng 2}

test sizing-finger-below-least "a finger 5 nm below the least finger width is refused on one line" -body {
    sizing_error 1.0 [expr {2 * $fingerMin - 0.01}] 0.13
} -result {MP0 would be drawn as fingers of 0.145 um, below the 0.15 um least finger width}

test sizing-finger-at-least "fingers of exactly the least finger width are drawn" -body {
    dict get [::ogsp::sized_devices $info 1.0 [expr {2 * $fingerMin}] 0.13] MP0
} -result {w 0.300 l 0.130 ng 2}

test sizing-finger-n-at-least "n fingers of exactly the least finger width are drawn" -body {
    dict get [::ogsp::sized_devices $info [expr {2 * $fingerMin}] 1.5 0.13] MN0
} -result {w 0.300 l 0.130 ng 2}

test sizing-below-least "a width 5 nm below the least width is refused" -body {
    sizing_error [expr {$wMin - 0.005}] 1.12 0.13
} -match glob -result {MN0 would be * um wide, below the * um least width}

test sizing-cdl-folded "the sized CDL keeps one line per device with its total width and ng" -body {
    set text [::ogsp::sized_cdl $info [::ogsp::sized_devices $info 1.0 1.5 0.13]]
    list [regexp -all -line {^M\S+ .* ng=2$} $text] [regexp -all -line {^M\S+ .* ng=1$} $text] \
        [lindex [regexp -inline -line {^MN0 .*$} $text] 0]
} -result {14 0 {MN0 merge G_N merge_stack VSS sg13_lv_nmos m=1 w=1000.00n l=130.00n ng=2}}

test sizing-cm2-2-library "the double-drive carry merge keeps its CDL widths in two fingers" -body {
    set double [::ogsp::cell_info ogsp_cm2_2]
    set sizes [::ogsp::sized_devices $double 1.48 2.24 0.13]
    list [dict get $sizes MN0] [dict get $sizes MN3] [dict get $sizes MP6]
} -result {{w 0.930 l 0.130 ng 2} {w 1.480 l 0.130 ng 2} {w 2.240 l 0.130 ng 2}}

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
