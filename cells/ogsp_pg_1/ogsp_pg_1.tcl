# ------------------------------------------------------------------------------
# ogsp_pg_1.tcl : layout of the active-low generate and propagate cell
# ------------------------------------------------------------------------------

source [file join $root lib magic draw.tcl]

# ---- two-finger plan -----------------------------------------------------------

namespace eval ::ogsp::pg_1 {
    namespace path ::ogsp::draw
}

# NOR2 fingers A A B B and NAND2 fingers B B A A put the four B_N gates
# in one poly run across the middle.  The stack nodes cross the outputs'
# columns on Metal2, the NOR2 one above and the NAND2 one below.
proc ::ogsp::pg_1::folded {} {
    set schematic [file join $::root cells $::cellname $::cellname.cdl]
    begin $::cellname $::template $::sizes [cdl_ports $schematic $::cellname]

    # ---- devices ---------------------------------------------------------------

    row {
        strip  edge_g        VSS                 VDD
        gate   invert_g_a    MN2                 MP2
        strip  output_g      G_N                 G_N
        gate   invert_g_b    MN2                 MP2
        strip  supply_g      VSS                 {VDD gen_stack}
        gate   nor_a_a       MN0                 MP0
        strip  nor_out_a     gen                 VDD
        gate   nor_a_b       MN0                 MP0
        strip  nor_ground    VSS                 gen_stack
        gate   nor_b_a       MN1                 MP1
        strip  nor_out_b     gen                 gen
        gate   nor_b_b       MN1                 MP1
        strip  middle        {VSS prop_stack}    {gen_stack VDD}
        gate   nand_b_a      MN4                 MP4
        strip  nand_ground   VSS                 prop
        gate   nand_b_b      MN4                 MP4
        strip  nand_stack    prop_stack          VDD
        gate   nand_a_a      MN3                 MP3
        strip  nand_out      prop                prop
        gate   nand_a_b      MN3                 MP3
        strip  supply_p      {prop_stack VSS}    VDD
        gate   invert_p_a    MN5                 MP5
        strip  output_p      P_N                 P_N
        gate   invert_p_b    MN5                 MP5
        strip  edge_p        VSS                 VDD
    }

    set pad_track  [frame_value pad_track]
    set low_y      [strap_y low]
    set high_y     [strap_y high]

    # ---- stack nodes -----------------------------------------------------------

    set ends {}
    foreach strip {supply_g nor_ground middle} {
        lappend ends [drop gen_stack $strip p $high_y]
    }
    strap  gen_stack $high_y [lindex $ends 0] [lindex $ends end]
    set ends {}
    foreach strip {middle nand_stack supply_p} {
        lappend ends [drop prop_stack $strip n $low_y]
    }
    strap  prop_stack $low_y [lindex $ends 0] [lindex $ends end]

    # ---- generate inverter -----------------------------------------------------

    # Both rows of gen meet on the inverter's gate contact
    set x_gen [strip_x supply_g]
    bridge invert_g_a invert_g_b
    pad    gen invert_g_b $x_gen
    jog    gen $x_gen 3 6
    riser  gen nor_out_a n 3
    riser  gen nor_out_b n 3
    wire   gen 3 $x_gen [contact_x nor_out_b n]
    riser  gen nor_out_b p 6
    wire   gen 6 $x_gen [contact_x nor_out_b p]

    # ---- propagate inverter ----------------------------------------------------

    riser  prop nand_out n $pad_track
    riser  prop nand_out p $pad_track
    riser  prop nand_ground p 6
    wire   prop 6 [contact_x nand_ground p] [contact_x nand_out p]
    bridge invert_p_a invert_p_b
    pad    prop invert_p_a [contact_x nand_out p]

    # ---- inputs ----------------------------------------------------------------

    # A_N joins its two finger pairs on track 5
    set x_a1 [bridge_pad A_N nor_a_a nor_a_b]
    bridge nand_a_a nand_a_b
    set x_a2 [pad A_N nand_a_a [lindex [pad_limits nand_a_a] 0]]
    jog    A_N $x_a1 $pad_track 5
    jog    A_N $x_a2 $pad_track 5
    pin    A_N 5 $x_a1 $x_a2

    bridge nor_b_a nor_b_b
    bridge nand_b_a nand_b_b
    bridge_pad B_N nor_b_b nand_b_a
    pin    B_N $pad_track [column_x nor_b_a] [column_x nand_b_b]

    # ---- outputs ---------------------------------------------------------------

    foreach {net strip} {G_N output_g P_N output_p} {
        riser      $net $strip n $pad_track
        riser      $net $strip p $pad_track
        strip_pin  $net $strip n {2 4 7}
    }

    finish
}

if {[::ogsp::draw::fingers $sizes] > 1} {
    ::ogsp::pg_1::folded
    return
}

# ---- one-finger plan -----------------------------------------------------------

namespace eval ::ogsp::pg_1 {
    namespace path ::ogsp::draw

    set schematic [file join $::root cells $::cellname $::cellname.cdl]
    begin $::cellname $::template $::sizes [cdl_ports $schematic $::cellname]

    # ---- devices ---------------------------------------------------------------

    # NOR2 and its inverter on the left, NAND2 and its inverter on the
    # right.  The two A_N gates face each other across the middle break
    # and share one poly contact.
    row {
        strip  output_g   G_N          G_N
        gate   invert_g   MN2          MP2
        strip  supply_g   VSS          {VDD gen}
        gate   nor_b      MN1          MP1
        strip  nor_out    gen          sp
        gate   nor_a      MN0          MP0
        strip  middle     {VSS prop}   VDD
        gate   nand_a     MN3          MP3
        strip  nand_out   sn           prop
        gate   nand_b     MN4          MP4
        strip  supply_p   VSS          VDD
        gate   invert_p   MN5          MP5
        strip  output_p   P_N          P_N
    }

    set pitch      [expr {[rule M1_a] + [rule M1_b]}]
    set pad_pitch  [expr {[rule Cnt_a] + 2 * [rule Cnt_d] + [rule Gat_b]}]
    set pad_track  [frame_value pad_track]

    # ---- generate inverter -----------------------------------------------------

    set x_gen [strip_x supply_g]
    pad    gen invert_g $x_gen
    jog    gen $x_gen 3 5
    riser  gen supply_g p 5
    wire   gen 5 $x_gen [contact_x supply_g p gen]
    riser  gen nor_out n 3
    wire   gen 3 $x_gen [contact_x nor_out n]

    # ---- propagate inverter ----------------------------------------------------

    set x_prop [expr {min([column_x invert_p], [contact_x output_p n] - $pitch)}]
    pad    prop invert_p $x_prop
    jog    prop $x_prop 3 6
    riser  prop middle n 3
    wire   prop 3 [contact_x middle n prop] $x_prop
    riser  prop nand_out p 6
    wire   prop 6 [contact_x nand_out p] $x_prop

    # ---- inputs ----------------------------------------------------------------

    # B_N runs over the top of A_N on track 5, clear of the gen riser
    set x_b1 [expr {max([column_x nor_b], [contact_x supply_g p gen] + $pitch)}]
    set x_b2 [expr {min([column_x nand_b], $x_prop - $pad_pitch)}]
    pad    B_N nor_b $x_b1
    pad    B_N nand_b $x_b2
    jog    B_N $x_b1 $pad_track 5
    jog    B_N $x_b2 $pad_track 5
    pin    B_N 5 $x_b1 $x_b2

    bridge nor_a nand_a
    pad    A_N nor_a [strip_x middle]
    pin    A_N $pad_track [expr {$x_b1 + $pitch}] [expr {$x_b2 - $pitch}]

    # ---- outputs ---------------------------------------------------------------

    foreach {net strip} {G_N output_g P_N output_p} {
        riser      $net $strip n $pad_track
        riser      $net $strip p $pad_track
        strip_pin  $net $strip n {2 4 7}
    }

    finish
}
