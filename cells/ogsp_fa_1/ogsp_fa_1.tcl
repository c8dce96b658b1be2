# ------------------------------------------------------------------------------
# ogsp_fa_1.tcl : layout of the transmission-gate full adder
# ------------------------------------------------------------------------------

source [file join $root lib magic draw.tcl]
source [file join $root lib magic tgate.tcl]
source [file join $root lib magic full_adder.tcl]

if {[::ogsp::draw::fingers $sizes] > 1} {
    error "$cellname has no two-finger plan"
}

namespace eval ::ogsp::fa_1 {
    namespace path {::ogsp::full_adder ::ogsp::draw ::ogsp::tgate}

    set schematic [file join $::root cells $::cellname $::cellname.cdl]
    begin $::cellname $::template $::sizes [cdl_ports $schematic $::cellname]

    # ---- devices ---------------------------------------------------------------

    # The half-sum and sum mux regions are each drawn as ogsp_tgmux2_1, with
    # the B and CI inverters at the cell ends. Between them the carry is a
    # mirror gate split in two around its output inverter, whose two halves
    # face CO_N. Each half of the mirror ends on a carry contact beside the
    # gate of one inverter half, and the inverter's gate poly joins the two.
    set half {
        select A  select_n a_n  data1 b_n_data  data0 b_data  mix half  out half_n
    }
    set sum {
        select half_n  select_n sum_select  data1 sum_ci  data0 sum_ci_n
        mix sum  out S_N
    }

    row [concat \
        [list strip supply_b VSS VDD \
              gate   invert_b MN0 MP0 \
              strip  edge_b {b_n b_n_data} {b_n b_n_data}] \
        [mux_row h $half {MN2 MP2 MN3 MP3 MN5 MP5 MN6 MP6 MN7 MP7 MN4 MP4}] \
        [list \
              strip  join_hc      {b_data VSS}           {b_data VDD} \
              gate   c_either_b   MN8                    MP8 \
              strip  c_split      carry_split            carry_psplit \
              gate   c_carry_a    MN9                    MP9 \
              strip  c_carry_l    {carry VSS}            {carry VDD} \
              gate   c_invert_l   MN13                   MP13 \
              strip  c_output     CO_N                   CO_N \
              gate   c_invert_r   MN14                   MP14 \
              strip  c_carry_r    {VSS carry}            {VDD carry} \
              gate   c_both_b     MN10                   MP10 \
              strip  c_stack      carry_stack            carry_pstack \
              gate   c_both_ci    MN11                   MP11 \
              strip  c_ground     VSS                    VDD \
              gate   c_either_ci  MN12                   MP12 \
              strip  join_cs      {carry_split sum_ci}   {carry_psplit sum_ci}] \
        [mux_row s $sum {MN16 MP16 MN15 MP15 MN18 MP18 MN19 MP19 MN20 MP20 MN17 MP17}] \
        [list strip edge_ci {sum_ci_n ci_n} {sum_ci_n ci_n} \
              gate   invert_ci MN1 MP1 \
              strip  supply_ci VSS VDD]]

    set pitch      [expr {[rule M1_a] + [rule M1_b]}]
    set pad_track  [frame_value pad_track]
    set pad_y      [frame_value pad_y]
    set low_y      [strap_y low]
    set high_y     [strap_y high]

    # A Via1 beside a contact column, its landing flush with the column's edge
    set via_shift  [expr {([rule V1_a] + 2 * [rule V1_c] - [rule Cnt_a]) / 2}]
    if {$pad_track != 4} {
        error "$::cellname expects gate contacts on track 4, not $pad_track"
    }

    set h [mux_wiring h $half edge_b  join_hc]
    set s [mux_wiring s $sum  join_cs edge_ci]

    # ---- inputs ----------------------------------------------------------------

    # B and CI reach the inner inverter of their pair through the gate
    # poly, so that no Metal1 of an input pin lies under the Metal2 lanes.
    # Each pin runs outward over the supply strip far enough to hold a
    # routing track point on each of its three tracks, and its gate
    # contact keeps M1.b from the via landing on the inverter output.
    set site    [nm [dict get $::template site_width]]
    set length  [expr {$site + [rule V1_a] + 2 * [rule V1_c1] - [rule M1_a]}]
    set gap     [expr {[rule V1_a] / 2 + [rule V1_c] + [rule M1_b] + [rule Cnt_a] / 2}]

    bridge invert_b h_invert_a1
    set x_b [pad B invert_b [expr {[contact_x edge_b n b_n] - $gap}]]
    jog    B $x_b 3 5
    bridge s_invert_a0 invert_ci
    set x_ci [pad CI invert_ci [expr {[contact_x edge_ci n ci_n] + $gap}]]
    jog    CI $x_ci 3 5
    foreach track {3 4 5} {
        pin  B  $track [expr {$x_b - $length}] $x_b
        pin  CI $track $x_ci [expr {$x_ci + $length}]
    }

    foreach track {3 5} {
        pin  A $track [expr {[dict get $h select_n] + $pitch}] \
            [expr {[dict get $h select] + [rule M1_c1]}]
    }

    # ---- half_n lane -----------------------------------------------------------

    # Track 5 carries half_n in Metal2 from the half-sum output column over
    # the carry to the select contacts of the sum region. The via is set off
    # the column centre, away from the mix wire beside it.
    set lane_5 [track_y 5]
    set x_out [expr {[dict get $h out] + $via_shift}]
    via half_n $x_out $lane_5 y
    set x1 [expr {[dict get $s select_n] + $pitch}]
    set x2 [expr {[dict get $s select] + [rule M1_c1]}]
    foreach track {3 5} {
        bar half_n $track $x1 $x2
    }
    set x_via [expr {($x1 + $x2) / 2}]
    via half_n $x_via $lane_5 x
    strap half_n $lane_5 $x_out $x_via

    # ---- b_n and ci_n lanes ----------------------------------------------------

    # Track 4 carries b_n in Metal2 from its inverter to the A0 inverter of
    # the half-sum region and on to the series b_n gate of the carry, whose
    # gate contact sits between its stack and the carry contact. The parallel
    # b_n gate takes b_n through the gate poly from the A0 inverter, and the
    # ci_n gates take it from the sum region's A1 inverter the same way. Each
    # via landing keeps M1.b from the data column beside it.
    set landing [up [expr {[dict get [load_rules] M1_d] * 1e6 \
        / (4 * ([rule V1_a] / 2 + [rule V1_c]))}]]
    set offset [expr {[rule Cnt_a] / 2 + [rule M1_b] + $landing}]

    set x_bn [contact_x edge_b n b_n]
    riser  b_n edge_b n $pad_track
    riser  b_n edge_b p $pad_track
    via    b_n $x_bn $pad_y y
    set x1 [expr {[contact_x join_hc n b_data] - $offset}]
    set x2 [pad b_n c_both_b [lindex [pad_limits c_both_b] 1]]
    pad     b_n h_invert_a0 $x1
    pad_via b_n $x1
    pad_via b_n $x2
    strap  b_n $pad_y $x_bn $x2
    bridge h_invert_a0 c_either_b

    bridge c_both_ci c_either_ci
    bridge c_either_ci s_invert_a1
    set x_cn [contact_x edge_ci n ci_n]
    riser  ci_n edge_ci n $pad_track
    riser  ci_n edge_ci p $pad_track
    via    ci_n $x_cn $pad_y y
    set x1 [expr {[contact_x join_cs n sum_ci] + $offset}]
    pad     ci_n s_invert_a1 $x1
    pad_via ci_n $x1
    strap  ci_n $pad_y $x1 $x_cn

    # ---- a_n lane --------------------------------------------------------------

    # Track 3 carries a_n in Metal2 from the half-sum select inverter to the
    # carry's a_n gate. The via sits left of the select_n column, clear of
    # the A pin on track 3 to its right.
    set lane_3 [track_y 3]
    set x_an [expr {[dict get $h select_n] - $via_shift}]
    via    a_n $x_an $lane_3 y
    set x_gate [pad a_n c_carry_a [lindex [pad_limits c_carry_a] 0]]
    via    a_n $x_gate $lane_3 y
    jog    a_n $x_gate 3 $pad_track
    strap  a_n $lane_3 $x_an $x_gate

    # ---- carry -----------------------------------------------------------------

    # The left carry contact reaches its inverter half on the contact track.
    # The right one sits beside a gate whose contact is pinned by the stack,
    # so it rises to tracks 3 and 5 only and meets its half past CO_N.
    set x_left [contact_x c_carry_l n carry]
    riser  carry c_carry_l n $pad_track
    riser  carry c_carry_l p $pad_track
    pad    carry c_invert_l $x_left
    bridge c_invert_l c_invert_r

    set x_right [contact_x c_carry_r n carry]
    set x_join [expr {[contact_x c_output n] + $pitch}]
    riser  carry c_carry_r n 3
    riser  carry c_carry_r p 5
    wire   carry 3 $x_right $x_join
    wire   carry 5 $x_right $x_join
    jog    carry $x_join 3 5
    pad    carry c_invert_r $x_join

    # Both halves of the mirror meet at carry_split in Metal2
    foreach {net row y} [list carry_split n $low_y carry_psplit p $high_y] {
        set x1 [drop $net c_split $row $y]
        set x2 [drop $net join_cs $row $y]
        strap $net $y $x1 $x2
    }

    # ---- outputs ---------------------------------------------------------------

    # CO_N runs from its column toward the left carry contact on tracks 3
    # and 5, and S_N toward the next data column on tracks 3 and 5 either
    # side of the ci_n lane
    set reach [expr {[rule Cnt_a] / 2 + [rule M1_b] + [rule M1_a] / 2}]
    set x_co [contact_x c_output n]
    riser  CO_N c_output n $pad_track
    riser  CO_N c_output p $pad_track
    foreach track {3 5} {
        pin  CO_N $track [expr {$x_left + $pitch}] $x_co
    }
    set x_sn [dict get $s out]
    foreach track {3 5} {
        pin  S_N $track $x_sn [expr {[contact_x edge_ci n sum_ci_n] - $reach}]
    }

    finish
}
