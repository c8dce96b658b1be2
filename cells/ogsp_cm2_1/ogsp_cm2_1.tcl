# ------------------------------------------------------------------------------
# ogsp_cm2_1.tcl : layout of the active-low carry merge cell
# ------------------------------------------------------------------------------

source [file join $root lib magic draw.tcl]
source [file join $root lib magic carry_merge.tcl]

# ---- two-finger plan -----------------------------------------------------------

if {[::ogsp::draw::fingers $sizes] > 1} {
    ::ogsp::merge::folded $cellname $template $sizes \
        [file join $root cells $cellname $cellname.cdl]
    return
}

# ---- one-finger plan -----------------------------------------------------------

namespace eval ::ogsp::cm2_1 {
    namespace path ::ogsp::draw

    set schematic [file join $::root cells $::cellname $::cellname.cdl]
    begin $::cellname $::template $::sizes [cdl_ports $schematic $::cellname]

    # ---- devices ---------------------------------------------------------------

    # OAI21 and its inverter on the left, NOR2 and its inverter on the
    # right.  The merge node appears twice in the PMOS row and is joined
    # on track 6.
    row {
        strip  output_gg    GG_N                 GG_N
        gate   invert_gg    MN3                  MP3
        strip  supply_gg    {VSS merge}          {VDD merge}
        gate   merge_g      MN0                  MP0
        strip  stack_top    merge_stack          VDD
        gate   merge_gprev  MN2                  MP2
        strip  stack_mid    VSS                  merge_pstack
        gate   merge_p      MN1                  MP1
        strip  middle       {merge_stack VSS}    {merge group}
        gate   group_pprev  MN5                  MP5
        strip  group_out    group                group_stack
        gate   group_p      MN4                  MP4
        strip  supply_gp    VSS                  VDD
        gate   invert_gp    MN6                  MP6
        strip  output_gp    GP_N                 GP_N
    }

    set pitch      [expr {[rule M1_a] + [rule M1_b]}]
    set pad_pitch  [expr {[rule Cnt_a] + 2 * [rule Cnt_d] + [rule Gat_b]}]
    set pad_track  [frame_value pad_track]

    # ---- group generate --------------------------------------------------------

    set x_merge [strip_x supply_gg]
    pad    merge invert_gg $x_merge
    jog    merge $x_merge 3 6
    riser  merge supply_gg n 3
    wire   merge 3 $x_merge [contact_x supply_gg n merge]
    riser  merge supply_gg p 6
    riser  merge middle p 6
    wire   merge 6 $x_merge [contact_x middle p merge]

    riser  merge_stack stack_top n 3
    riser  merge_stack middle n 3
    wire   merge_stack 3 [contact_x stack_top n] [contact_x middle n merge_stack]

    # ---- group propagate -------------------------------------------------------

    set x_group [expr {min([column_x invert_gp], [contact_x output_gp n] - $pitch)}]
    pad    group invert_gp $x_group
    jog    group $x_group 3 6
    riser  group group_out n 3
    wire   group 3 [contact_x group_out n] $x_group
    riser  group middle p 6
    wire   group 6 [contact_x middle p group] $x_group

    # ---- inputs ----------------------------------------------------------------

    # Gate contacts on the right pack toward the GP_N column, which leaves
    # the longest stretch of the contact track to PPREV_N.
    set x_p1 [column_x merge_p]
    set x_p2 [expr {min([column_x group_p], $x_group - $pad_pitch)}]
    set x_pprev [expr {min([column_x group_pprev], $x_p2 - $pad_pitch)}]
    pad    P_N merge_p $x_p1
    pad    P_N group_p $x_p2
    jog    P_N $x_p1 $pad_track 5
    jog    P_N $x_p2 $pad_track 5
    pin    P_N 5 $x_p1 $x_p2

    pad    PPREV_N group_pprev $x_pprev
    pin    PPREV_N $pad_track [expr {$x_p1 + $pitch}] [expr {$x_p2 - $pitch}]

    # G_N keeps the contact track, GPREV_N takes track 5 above it
    set x_gprev [column_x merge_gprev]
    pad    G_N merge_g [column_x merge_g]
    pin    G_N $pad_track [expr {$x_merge + $pitch}] [expr {$x_gprev - $pitch}]

    pad    GPREV_N merge_gprev $x_gprev
    jog    GPREV_N $x_gprev $pad_track 5
    pin    GPREV_N 5 [expr {$x_merge + $pitch}] [expr {$x_p1 - $pitch}]

    # ---- outputs ---------------------------------------------------------------

    foreach {net strip} {GG_N output_gg GP_N output_gp} {
        riser      $net $strip n $pad_track
        riser      $net $strip p $pad_track
        strip_pin  $net $strip n {2 4 7}
    }

    finish
}
