# ------------------------------------------------------------------------------
# ogsp_tgmux2_1.tcl : layout of the transmission-gate sum-select mux
# ------------------------------------------------------------------------------

source [file join $root lib magic draw.tcl]
source [file join $root lib magic tgate.tcl]

if {[::ogsp::draw::fingers $sizes] > 1} {
    error "$cellname has no two-finger plan"
}

namespace eval ::ogsp::tgmux2_1 {
    namespace path {::ogsp::draw ::ogsp::tgate}

    set schematic [file join $::root cells $::cellname $::cellname.cdl]
    begin $::cellname $::template $::sizes [cdl_ports $schematic $::cellname]

    # ---- devices ---------------------------------------------------------------

    # Each pass column holds the NMOS of one transmission gate and the
    # PMOS of the other.  The select inverter sits beside the S column,
    # so S crosses to it in poly, and the output inverter sits beside the
    # select_n column, so mix reaches its gate within the strip between.
    # The data inverters sit past the supply contacts at the cell ends,
    # and each data net reaches the pass columns on Metal2 straps.
    set nets {select S  select_n select_n  data1 data1_n  data0 data0_n  mix mix  out X}
    row [concat \
        [list strip edge_a1 data1_n data1_n] \
        [mux_row mux $nets {MN1 MP1 MN2 MP2 MN4 MP3 MN3 MP4 MN5 MP5 MN0 MP0}] \
        [list strip edge_a0 data0_n data0_n]]

    set pitch      [expr {[rule M1_a] + [rule M1_b]}]

    set placed [mux_wiring mux $nets edge_a1 edge_a0]
    set x_sn   [dict get $placed select_n]
    set x_s    [dict get $placed select]
    set x_x    [dict get $placed out]

    # ---- select ----------------------------------------------------------------

    foreach track {3 5} {
        pin  S $track [expr {$x_sn + $pitch}] [expr {$x_s + [rule M1_c1]}]
    }

    # ---- inputs ----------------------------------------------------------------

    set x_a1 [pad A1 mux_invert_a1 [expr {[contact_x edge_a1 n] + $pitch}]]
    jog    A1 $x_a1 3 5
    set x_a0 [pad A0 mux_invert_a0 [expr {[contact_x edge_a0 n] - $pitch}]]
    jog    A0 $x_a0 3 5
    foreach track {3 4 5} {
        pin  A1 $track $x_a1 [expr {$x_sn - $pitch}]
        pin  A0 $track [expr {$x_x + $pitch}] $x_a0
    }

    # ---- output ----------------------------------------------------------------

    strip_pin  X mux_right n {2 7}

    # The PMOS row widening runs down over track 6 as one block, which
    # adds a track point without the notch two widenings would leave
    set x_tr [contact_x mux_right p data1_n]
    set reach [expr {[rule V1_a] / 2 + [rule V1_c1]}]
    metal X [expr {$x_tr + [rule V1_a] / 2 + [rule V1_c] + [rule M1_b]}] \
        [expr {[track_y 6] - $reach}] [expr {$x_x + [rule Cnt_a] / 2}] \
        [expr {[track_y 7] + $reach}]

    finish
}
