#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# fo4_inv.tcl : FO4 of sg13g2_inv_1 in ngspice and in Liberty
# ------------------------------------------------------------------------------
# Usage: tclsh benches/fo4_inv.tcl ?-netlist F? ?-kitref F? ?-shipped F?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root blocks adder16 core_path.tcl]

set corner typ_1p20V_25C
set shipped ""
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set shipped [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]
}
set benchOptions [dict create \
    -netlist [file join $root build extracted sg13g2_inv_1.spice] \
    -kitref  [file join $root build kitref lib kitref_$corner.lib] \
    -shipped $shipped]

# ---- ngspice -------------------------------------------------------------------

# The deck runs in a folder of its own beside the kit's .spiceinit, with
# PDK=ihp-sg13g2 because the machine's PDK may name another kit. Figures come
# back in ns, as Liberty gives them.
proc simulate {netlist} {
    global root
    ::ogsp::require_tools ngspice
    set kit [::ogsp::kit_root]
    set deck [file join $root benches fo4_inv.sp]
    foreach path [list $netlist $deck [file join $kit libs.tech ngspice .spiceinit]] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set folder [file join [::ogsp::build_path fo4_inv] run[pid]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kit libs.tech ngspice .spiceinit] $folder
    file copy $netlist [file join $folder sg13g2_inv_1.spice]
    file copy $deck $folder
    set status [catch {exec env -C $folder PDK=ihp-sg13g2 PDK_ROOT=[file normalize $::env(PDK_ROOT)] \
        OMP_NUM_THREADS=1 ngspice -b fo4_inv.sp 2>@1} output]
    file delete -force $folder
    if {$status} {
        error "ngspice failed on fo4_inv.sp: [lindex [split [string trim $output] \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp {(?i)\merror\M|abort|too small|singular|no convergence|not found|failed} $line]} {
            error "ngspice on fo4_inv.sp: [string trim $line]"
        }
    }
    if {![regexp -line {^bench_end$} $output]} {
        error "ngspice on fo4_inv.sp stopped before its end"
    }
    if {![regexp -line {^fo4 (.*)$} $output -> line]} {
        error "ngspice on fo4_inv.sp printed no fo4 line"
    }
    set figures {}
    foreach name {rise fall mean rise_slew fall_slew} {
        if {![regexp "\\m$name=(\\S+)" $line -> value] || ![string is double -strict $value] || $value <= 0} {
            error "the fo4 line of fo4_inv.sp has no positive $name"
        }
        dict set figures $name [expr {$value * 1e9}]
    }
    return $figures
}

# ---- main ----------------------------------------------------------------------

proc bench {arguments} {
    global benchOptions corner
    set options [::ogsp::parse_options $arguments $benchOptions]
    if {[dict get $options -shipped] eq ""} {
        error "PDK_ROOT is not set, so -shipped must be given"
    }
    set rows [list [list "ngspice chain" [simulate [dict get $options -netlist]]]]
    foreach {label option} {"kit reference Liberty" -kitref "shipped Liberty" -shipped} {
        set fo4 [fo4_delay [dict get $options $option] $corner]
        lappend rows [list $label [dict create rise [dict get $fo4 rise] fall [dict get $fo4 fall] \
            mean [dict get $fo4 delay] rise_slew [dict get $fo4 riseSlew] fall_slew [dict get $fo4 fallSlew]]]
    }
    puts "sg13g2_inv_1 FO4 at $corner"
    puts ""
    puts [format "%-22s %8s %8s %8s %13s %13s %9s" source "rise ps" "fall ps" "mean ps" "rise slew ps" "fall slew ps" "/ngspice"]
    set reference [dict get [lindex $rows 0 1] mean]
    foreach row $rows {
        lassign $row label figures
        set values [lmap name {rise fall mean rise_slew fall_slew} {expr {[dict get $figures $name] * 1e3}}]
        puts [format "%-22s %8.1f %8.1f %8.1f %13.1f %13.1f %9.4f" $label {*}$values \
            [expr {[dict get $figures mean] / $reference}]]
    }
}

if {[catch {bench $argv} message]} {
    puts stderr "fo4_inv: [regsub -all {\s+} [string trim $message] { }]"
    exit 1
}
