# ------------------------------------------------------------------------------
# tgate.tcl : drawing procedures for transmission-gate cells
# ------------------------------------------------------------------------------

namespace eval ::ogsp::tgate {
    namespace path ::ogsp::draw
}

#----------------------------------------------------------------
# Gate contacts off the contact track
#----------------------------------------------------------------

# Poly contact for net on a column at a track between the device rows
# other than the contact track.  Its Metal1 caps the contact along the
# track, so that it stays as low as a wire there.
proc ::ogsp::tgate::side_pad {net column x track} {
    set y [track_y $track]
    set half [expr {[rule Cnt_a] / 2}]
    set poly_half [expr {$half + [rule Cnt_d]}]
    if {$y - $half < [frame_value n_bottom] + [column_width $column n] + [rule Cnt_e] \
            || $y + $half > [frame_value p_top] - [column_width $column p] - [rule Cnt_e]} {
        error "no room for a gate contact on $column at track $track"
    }
    set centre [column_x $column]
    shape poly [expr {min($centre, $x - $poly_half)}] [expr {$y - $poly_half}] \
        [expr {max($centre, $x + $poly_half)}] [expr {$y + $poly_half}]
    shape pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set cap [expr {$half + [rule M1_c1]}]
    metal $net [expr {$x - $cap}] [expr {$y - $half}] [expr {$x + $cap}] [expr {$y + $half}]
    return $x
}

#----------------------------------------------------------------
# Contact columns clear of Metal2 straps
#----------------------------------------------------------------

# Keeps the contact column of net in a strip row out of the height
# band y1 to y2, so that a Metal2 strap of another net can cross it
# without covering that net's Metal1
proc ::ogsp::tgate::clear_band {net strip row y1 y2} {
    set x [contact_x $strip $row $net]
    set half [expr {[rule Cnt_a] / 2}]
    set space [rule M1_b]
    keep_clear [expr {$x - $half}] [expr {$y1 + $space}] [expr {$x + $half}] [expr {$y2 - $space}]
}

#----------------------------------------------------------------
# Devices
#----------------------------------------------------------------

# Row entries of one mux region of the ogsp_tgmux2_1 circuit, from its
# A1 inverter to its A0 inverter.  The strips at either end belong to
# the caller, which may share them with a neighbouring region.  devices lists the NMOS and
# PMOS of the A1, select, S pass, select_n pass, output and A0 columns.
proc ::ogsp::tgate::mux_row {region nets devices} {
    dict with nets {}
    lassign $devices a1_n a1_p s_n s_p ps_n ps_p psn_n psn_p x_n x_p a0_n a0_p
    return [list \
        gate   ${region}_invert_a1  $a1_n                  $a1_p \
        strip  ${region}_supply_l   VSS                    VDD \
        gate   ${region}_invert_s   $s_n                   $s_p \
        strip  ${region}_left       [list $select_n $data1] [list $select_n $data0] \
        gate   ${region}_pass_s     $ps_n                  $ps_p \
        strip  ${region}_middle     $mix                   $mix \
        gate   ${region}_pass_sn    $psn_n                 $psn_p \
        strip  ${region}_right      [list $data0 $out]     [list $data1 $out] \
        gate   ${region}_invert_x   $x_n                   $x_p \
        strip  ${region}_supply_r   VSS                    VDD \
        gate   ${region}_invert_a0  $a0_n                  $a0_p]
}

#----------------------------------------------------------------
# Wiring inside a region
#----------------------------------------------------------------

# Select, mix and data wiring of one mux region.  first
# and last are the strips that hold data1 and data0 at the region ends.
# The select gate contacts sit on tracks 3 and 5, and the caller draws
# their Metal1.  Returns the x of the select_n column, the select
# contacts and the output column.
proc ::ogsp::tgate::mux_wiring {region nets first last} {
    dict with nets {}
    set pitch      [expr {[rule M1_a] + [rule M1_b]}]
    set pad_track  [frame_value pad_track]
    set low_y      [strap_y low]
    set high_y     [strap_y high]
    set middle_y   [expr {$high_y - [rule Mn_a] - [rule Mn_b]}]

    set x_sn   [contact_x ${region}_left n $select_n]
    set x_mix  [contact_x ${region}_middle n]
    set x_x    [contact_x ${region}_right n $out]

    # ---- select ----------------------------------------------------------------

    bridge ${region}_invert_s ${region}_pass_s
    set x_s [expr {$x_mix - $pitch - [rule M1_c1]}]
    foreach track {3 5} {
        side_pad $select ${region}_pass_s $x_s $track
    }
    set poly_half [expr {[rule Cnt_a] / 2 + [rule Cnt_d]}]
    shape poly [expr {$x_s - $poly_half}] [expr {[track_y 3] - $poly_half}] \
        [poly_right ${region}_pass_s n] [expr {[track_y 5] + $poly_half}]

    riser  $select_n ${region}_left n $pad_track
    riser  $select_n ${region}_left p $pad_track
    set x_q [pad $select_n ${region}_pass_sn [lindex [pad_limits ${region}_pass_sn] 0]]
    wire   $select_n $pad_track $x_sn $x_q

    # ---- mix -------------------------------------------------------------------

    set x_m [pad $mix ${region}_invert_x [lindex [pad_limits ${region}_invert_x] 0]]
    riser  $mix ${region}_middle n 3
    riser  $mix ${region}_middle p 5
    wire   $mix 3 $x_mix $x_m
    wire   $mix 5 $x_mix $x_m
    jog    $mix $x_m 3 5

    # ---- data ------------------------------------------------------------------

    foreach {net strip} [list $data1 $first $data0 $last] {
        riser  $net $strip n $pad_track
        riser  $net $strip p $pad_track
    }

    set x1 [drop $data1 $first n $low_y]
    set x2 [drop $data1 ${region}_left n $low_y]
    strap  $data1 $low_y $x1 $x2
    set x1 [drop $data1 $first p $middle_y]
    set x2 [drop $data1 ${region}_right p $middle_y]
    strap  $data1 $middle_y $x1 $x2

    set x1 [drop $data0 ${region}_right n $low_y]
    set x2 [drop $data0 $last n $low_y]
    strap  $data0 $low_y $x1 $x2
    set x1 [drop $data0 ${region}_left p $high_y]
    set x2 [drop $data0 $last p $high_y]
    strap  $data0 $high_y $x1 $x2

    # Both data0 straps cross the output column
    set half [expr {[rule Mn_a] / 2}]
    clear_band $out ${region}_right n [expr {$low_y - $half}] [expr {$low_y + $half}]
    clear_band $out ${region}_right p [expr {$high_y - $half}] [expr {$high_y + $half}]

    riser  $out ${region}_right n $pad_track
    riser  $out ${region}_right p $pad_track

    return [dict create select_n $x_sn select $x_s out $x_x]
}
