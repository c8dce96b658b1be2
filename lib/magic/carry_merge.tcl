# ------------------------------------------------------------------------------
# carry_merge.tcl : two-finger plan of the carry merge cells
# ------------------------------------------------------------------------------

namespace eval ::ogsp::merge {
    namespace path ::ogsp::draw
}

# Draws a carry merge cell with every device in two fingers
proc ::ogsp::merge::folded {name template sizes schematic} {
    begin $name $template $sizes [cdl_ports $schematic $name]

    # ---- devices ---------------------------------------------------------------

    # Both stages are mirrored about their middle strip.  The merge node's
    # NMOS contacts at both ends of the OAI21 and its wire on track 6 wall
    # the OAI21 in, so its stack nodes and P_N leave on Metal2 straps:
    # merge_stack low, merge_pstack high and P_N along the contact track.
    row {
        strip  edge_gg         VSS                 VDD
        gate   invert_gg_a     MN3                 MP3
        strip  output_gg       GG_N                GG_N
        gate   invert_gg_b     MN3                 MP3
        strip  supply_gg       {VSS merge}         VDD
        gate   merge_g_a       MN0                 MP0
        strip  stack_a         merge_stack         merge
        gate   merge_p_a       MN1                 MP1
        strip  ground_a        VSS                 merge_pstack
        gate   merge_gprev_a   MN2                 MP2
        strip  stack_mid       merge_stack         VDD
        gate   merge_gprev_b   MN2                 MP2
        strip  ground_b        VSS                 merge_pstack
        gate   merge_p_b       MN1                 MP1
        strip  stack_b         merge_stack         merge
        gate   merge_g_b       MN0                 MP0
        strip  middle          {merge group}       {VDD group}
        gate   group_pprev_a   MN5                 MP5
        strip  ground_c        VSS                 group_stack
        gate   group_p_a       MN4                 MP4
        strip  group_mid       group               VDD
        gate   group_p_b       MN4                 MP4
        strip  ground_d        VSS                 group_stack
        gate   group_pprev_b   MN5                 MP5
        strip  supply_gp       {group VSS}         {group VDD}
        gate   invert_gp_a     MN6                 MP6
        strip  output_gp       GP_N                GP_N
        gate   invert_gp_b     MN6                 MP6
        strip  edge_gp         VSS                 VDD
    }

    set pitch      [expr {[rule M1_a] + [rule M1_b]}]
    set pad_track  [frame_value pad_track]
    set pad_y      [frame_value pad_y]
    set low_y      [strap_y low]
    set high_y     [strap_y high]

    # ---- group generate --------------------------------------------------------

    set x_merge [contact_x supply_gg n merge]
    set x_merge_end [contact_x middle n merge]
    bridge invert_gg_a invert_gg_b
    pad    merge invert_gg_b $x_merge
    riser  merge supply_gg n 6
    riser  merge stack_a p 6
    riser  merge stack_b p 6
    riser  merge middle n 6
    wire   merge 6 $x_merge $x_merge_end

    # Stack nodes
    set stack {}
    foreach strip {stack_a stack_mid stack_b} {
        lappend stack [drop merge_stack $strip n $low_y]
    }
    strap  merge_stack $low_y [lindex $stack 0] [lindex $stack end]
    set x_ps1 [drop merge_pstack ground_a p $high_y]
    set x_ps2 [drop merge_pstack ground_b p $high_y]
    strap  merge_pstack $high_y $x_ps1 $x_ps2

    # ---- group propagate -------------------------------------------------------

    set x_group [contact_x middle n group]
    set x_group_end [contact_x supply_gp n group]
    foreach strip {middle supply_gp} {
        riser  group $strip n $pad_track
        riser  group $strip p $pad_track
    }
    riser  group group_mid n 3
    wire   group 3 $x_group $x_group_end
    bridge invert_gp_a invert_gp_b
    pad    group invert_gp_a $x_group_end

    riser  group_stack ground_c p 6
    riser  group_stack ground_d p 6
    wire   group_stack 6 [contact_x ground_c p] [contact_x ground_d p]

    # ---- inputs ----------------------------------------------------------------

    # G_N joins its fingers on track 3, GPREV_N takes its pin on track 5
    set x_g1 [pad G_N merge_g_a [lindex [pad_limits merge_g_a] 1]]
    set x_g2 [pad G_N merge_g_b [lindex [pad_limits merge_g_b] 0]]
    jog    G_N $x_g1 $pad_track 3
    jog    G_N $x_g2 $pad_track 3
    pin    G_N 3 $x_g1 $x_g2

    set x_gprev [bridge_pad GPREV_N merge_gprev_a merge_gprev_b]
    jog    GPREV_N $x_gprev $pad_track 5
    pin    GPREV_N 5 [contact_x stack_a p] [contact_x stack_b p]

    set x_pp1 [pad PPREV_N group_pprev_a [lindex [pad_limits group_pprev_a] 1]]
    set x_pp2 [pad PPREV_N group_pprev_b [lindex [pad_limits group_pprev_b] 0]]
    jog    PPREV_N $x_pp1 $pad_track 5
    jog    PPREV_N $x_pp2 $pad_track 5
    pin    PPREV_N 5 $x_pp1 $x_pp2

    # P_N leaves the walled OAI21 on a strap along the contact track.  The
    # strap lands at the left end of the pin, so a router's Via1 still fits
    # on the pin clear of it.
    set x_p1 [pad P_N merge_p_a [lindex [pad_limits merge_p_a] 1]]
    set x_p2 [pad P_N merge_p_b [lindex [pad_limits merge_p_b] 0]]
    bridge_pad P_N group_p_a group_p_b
    set x_pin [expr {$x_pp1 + $pitch}]
    set x_p3 [expr {$x_pin - [rule M1_a] / 2 + [rule V1_a] / 2 + [rule V1_c1]}]
    foreach x [list $x_p1 $x_p2] {
        pad_via P_N $x
    }
    via    P_N $x_p3 $pad_y x
    strap  P_N $pad_y $x_p1 $x_p3
    pin    P_N $pad_track $x_pin [expr {$x_pp2 - $pitch}]

    # ---- outputs ---------------------------------------------------------------

    foreach {net strip} {GG_N output_gg GP_N output_gp} {
        riser      $net $strip n $pad_track
        riser      $net $strip p $pad_track
        strip_pin  $net $strip n {2 4 7}
    }

    finish
}
