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
    row {
        strip  edge_a1    data1_n               data1_n
        gate   invert_a1  MN1                   MP1
        strip  supply_l   VSS                   VDD
        gate   invert_s   MN2                   MP2
        strip  left       {select_n data1_n}    {select_n data0_n}
        gate   pass_s     MN4                   MP3
        strip  middle     mix                   mix
        gate   pass_sn    MN3                   MP4
        strip  right      {data0_n X}           {data1_n X}
        gate   invert_x   MN5                   MP5
        strip  supply_r   VSS                   VDD
        gate   invert_a0  MN0                   MP0
        strip  edge_a0    data0_n               data0_n
    }

    set pitch      [expr {[rule M1_a] + [rule M1_b]}]
    set pad_track  [frame_value pad_track]
    set low_y      [strap_y low]
    set high_y     [strap_y high]
    set middle_y   [expr {$high_y - [rule Mn_a] - [rule Mn_b]}]

    set x_sn   [contact_x left n select_n]
    set x_mix  [contact_x middle n]
    set x_x    [contact_x right n X]

    # ---- select ----------------------------------------------------------------

    # S has two contacts on the pass column, one either side of the
    # select_n wire, joined through the gate poly.  The poly between
    # them is filled so that it leaves no notch against the bridge.
    bridge invert_s pass_s
    set x_s [expr {$x_mix - $pitch - [rule M1_c1]}]
    foreach track {3 5} {
        side_pad  S pass_s $x_s $track
        pin       S $track [expr {$x_sn + $pitch}] [expr {$x_s + [rule M1_c1]}]
    }
    set poly_half [expr {[rule Cnt_a] / 2 + [rule Cnt_d]}]
    shape poly [expr {$x_s - $poly_half}] [expr {[track_y 3] - $poly_half}] \
        [poly_right pass_s n] [expr {[track_y 5] + $poly_half}]

    # select_n enters the mix loop between its two arms
    riser  select_n left n $pad_track
    riser  select_n left p $pad_track
    set x_q [pad select_n pass_sn [lindex [pad_limits pass_sn] 0]]
    wire   select_n $pad_track $x_sn $x_q

    # ---- mix -------------------------------------------------------------------

    # The output gate contact moves into the strip before X, where both
    # rows of mix meet it
    set x_m [pad mix invert_x [lindex [pad_limits invert_x] 0]]
    riser  mix middle n 3
    riser  mix middle p 5
    wire   mix 3 $x_mix $x_m
    wire   mix 5 $x_mix $x_m
    jog    mix $x_m 3 5

    # ---- data ------------------------------------------------------------------

    # Each data net meets the NMOS row of one pass column and the PMOS
    # row of the other, and its inverter sits past the supply contacts at
    # a cell end, so both of its rows reach the pass columns on Metal2.
    # The data1_n PMOS strap runs one strap pitch below the high one,
    # where the two overlap.  Both data0_n straps cross X, whose contact
    # columns keep clear of them.
    foreach {net strip} {data1_n edge_a1 data0_n edge_a0} {
        riser  $net $strip n $pad_track
        riser  $net $strip p $pad_track
    }

    set x1 [drop data1_n edge_a1 n $low_y]
    set x2 [drop data1_n left n $low_y]
    strap  data1_n $low_y $x1 $x2
    set x1 [drop data1_n edge_a1 p $middle_y]
    set x2 [drop data1_n right p $middle_y]
    strap  data1_n $middle_y $x1 $x2

    set x1 [drop data0_n right n $low_y]
    set x2 [drop data0_n edge_a0 n $low_y]
    strap  data0_n $low_y $x1 $x2
    set x1 [drop data0_n left p $high_y]
    set x2 [drop data0_n edge_a0 p $high_y]
    strap  data0_n $high_y $x1 $x2

    set half [expr {[rule Mn_a] / 2}]
    clear_band X right n [expr {$low_y - $half}] [expr {$low_y + $half}]
    clear_band X right p [expr {$high_y - $half}] [expr {$high_y + $half}]

    # ---- inputs ----------------------------------------------------------------

    set x_a1 [pad A1 invert_a1 [expr {[contact_x edge_a1 n] + $pitch}]]
    jog    A1 $x_a1 3 5
    set x_a0 [pad A0 invert_a0 [expr {[contact_x edge_a0 n] - $pitch}]]
    jog    A0 $x_a0 3 5
    foreach track {3 4 5} {
        pin  A1 $track $x_a1 [expr {$x_sn - $pitch}]
        pin  A0 $track [expr {$x_x + $pitch}] $x_a0
    }

    # ---- output ----------------------------------------------------------------

    riser      X right n $pad_track
    riser      X right p $pad_track
    strip_pin  X right n {2 7}

    # The PMOS row widening runs down over track 6 as one block, which
    # adds a track point without the notch two widenings would leave
    set x_tr [contact_x right p data1_n]
    set reach [expr {[rule V1_a] / 2 + [rule V1_c1]}]
    metal X [expr {$x_tr + [rule V1_a] / 2 + [rule V1_c] + [rule M1_b]}] \
        [expr {[track_y 6] - $reach}] [expr {$x_x + [rule Cnt_a] / 2}] \
        [expr {[track_y 7] + $reach}]

    finish
}
