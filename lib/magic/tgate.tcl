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
