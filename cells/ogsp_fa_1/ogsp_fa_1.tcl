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

    # Three mux regions in a row, half sum, carry and sum, each drawn as
    # ogsp_tgmux2_1.  The B and CI inverters sit at the cell ends beside
    # the region inverters that share their inputs.
    set half {
        select A  select_n a_n  data1 b_n_data  data0 b_data  mix half  out half_n
    }
    set carry {
        select half_n  select_n carry_select  data1 carry_b  data0 carry_ci
        mix carry  out CO_N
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
        [list strip join_hc {b_data carry_b} {b_data carry_b}] \
        [mux_row c $carry {MN9 MP9 MN8 MP8 MN11 MP11 MN12 MP12 MN13 MP13 MN10 MP10}] \
        [list strip join_cs {carry_ci sum_ci} {carry_ci sum_ci}] \
        [mux_row s $sum {MN15 MP15 MN14 MP14 MN17 MP17 MN18 MP18 MN19 MP19 MN16 MP16}] \
        [list strip edge_ci {sum_ci_n ci_n} {sum_ci_n ci_n} \
              gate   invert_ci MN1 MP1 \
              strip  supply_ci VSS VDD]]

    set pitch      [expr {[rule M1_a] + [rule M1_b]}]
    set pad_track  [frame_value pad_track]
    set pad_y      [frame_value pad_y]
    if {$pad_track != 4} {
        error "$::cellname expects gate contacts on track 4, not $pad_track"
    }

    set h [mux_wiring h $half  edge_b  join_hc]
    set c [mux_wiring c $carry join_hc join_cs]
    set s [mux_wiring s $sum   join_cs edge_ci]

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

    # Track 5 carries half_n in Metal2 from the half-sum output column to
    # the select contacts of the carry and sum regions.  The via is set
    # off the column centre, away from the mix wire beside it.
    set lane_5 [track_y 5]
    set x_out [expr {[dict get $h out] + ([rule V1_a] + 2 * [rule V1_c] - [rule Cnt_a]) / 2}]
    via half_n $x_out $lane_5 y
    set ends {}
    foreach region [list $c $s] {
        set x1 [expr {[dict get $region select_n] + $pitch}]
        set x2 [expr {[dict get $region select] + [rule M1_c1]}]
        foreach track {3 5} {
            bar half_n $track $x1 $x2
        }
        set x_via [expr {($x1 + $x2) / 2}]
        via half_n $x_via $lane_5 x
        lappend ends $x_via
    }
    strap half_n $lane_5 $x_out [lindex $ends end]

    # ---- b_n and ci_n lanes ----------------------------------------------------

    # Track 4 carries b_n from its inverter across the half-sum region to
    # the A0 inverter there and the A1 inverter of the carry region.  ci_n
    # needs it only across the sum region, as the carry region's A0
    # inverter takes ci_n through the gate poly.  Each via landing keeps
    # M1.b from the data column beside it.
    set landing [up [expr {[dict get [load_rules] M1_d] * 1e6 \
        / (4 * ([rule V1_a] / 2 + [rule V1_c]))}]]
    set offset [expr {[rule Cnt_a] / 2 + [rule M1_b] + $landing}]

    set x_bn [contact_x edge_b n b_n]
    riser  b_n edge_b n $pad_track
    riser  b_n edge_b p $pad_track
    via    b_n $x_bn $pad_y y
    set x1 [expr {[contact_x join_hc n b_data] - $offset}]
    set x2 [expr {[contact_x join_hc n carry_b] + $offset}]
    pad     b_n h_invert_a0 $x1
    pad     b_n c_invert_a1 $x2
    pad_via b_n $x1
    pad_via b_n $x2
    strap  b_n $pad_y $x_bn $x2

    bridge c_invert_a0 s_invert_a1
    set x_cn [contact_x edge_ci n ci_n]
    riser  ci_n edge_ci n $pad_track
    riser  ci_n edge_ci p $pad_track
    via    ci_n $x_cn $pad_y y
    set x1 [expr {[contact_x join_cs n sum_ci] + $offset}]
    pad     ci_n s_invert_a1 $x1
    pad_via ci_n $x1
    strap  ci_n $pad_y $x1 $x_cn

    # ---- outputs ---------------------------------------------------------------

    # Each output runs from its column toward the next data column, CO_N
    # on tracks 3 and 4 under the half_n lane and S_N on tracks 3 and 5
    # on either side of the ci_n lane
    set reach [expr {[rule Cnt_a] / 2 + [rule M1_b] + [rule M1_a] / 2}]
    set x_co [dict get $c out]
    foreach track {3 4} {
        pin  CO_N $track $x_co [expr {[contact_x join_cs n carry_ci] - $reach}]
    }
    set x_sn [dict get $s out]
    foreach track {3 5} {
        pin  S_N $track $x_sn [expr {[contact_x edge_ci n sum_ci_n] - $reach}]
    }

    finish
}
