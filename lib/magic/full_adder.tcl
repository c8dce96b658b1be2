# ------------------------------------------------------------------------------
# full_adder.tcl : wiring helpers of the transmission-gate full adder
# ------------------------------------------------------------------------------

namespace eval ::ogsp::full_adder {
    namespace path {::ogsp::draw ::ogsp::tgate}
}

#----------------------------------------------------------------
# Select bars
#----------------------------------------------------------------

# Metal1 along a track between two centre points, tall enough for a Via1
# whose end caps lie along the track
proc ::ogsp::full_adder::bar {net track x1 x2} {
    set half [expr {max([track_half $track], [rule V1_a] / 2 + [rule V1_c])}]
    set y [track_y $track]
    set end [expr {[rule M1_a] / 2}]
    metal $net [expr {min($x1, $x2) - $end}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $end}] [expr {$y + $half}]
}
