# ------------------------------------------------------------------------------
# ogsp_pg_1.tcl : layout of the active-low generate and propagate cell
# ------------------------------------------------------------------------------

source [file join $root lib magic draw.tcl]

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
