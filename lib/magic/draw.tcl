# ------------------------------------------------------------------------------
# draw.tcl : Magic drawing procedures for ogsp single-row cells
# ------------------------------------------------------------------------------

package require json

namespace eval ::ogsp::draw {
    variable rules {}
    variable cell
    array set cell {}
    variable longest_channel 500
}

#---------------------------------------------------------------------
# Units
#---------------------------------------------------------------------
# Geometry is kept in integer nanometres and converted to microns only
# when painted, so that every edge stays on the 5 nm manufacturing grid.

proc ::ogsp::draw::nm {microns} {
    return [expr {int(round($microns * 1000.0))}]
}

proc ::ogsp::draw::um {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

proc ::ogsp::draw::down {value {step 5}} {
    return [expr {int(floor(double($value) / $step)) * $step}]
}

proc ::ogsp::draw::up {value {step 5}} {
    return [expr {int(ceil(double($value) / $step)) * $step}]
}

#---------------------------------------------------------------------
# Rule values from the kit's KLayout deck
#---------------------------------------------------------------------

proc ::ogsp::draw::rules_file {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc \
        rule_decks sg13g2_tech_default.json]
}

proc ::ogsp::draw::load_rules {} {
    variable rules
    if {[dict size $rules] > 0} {
        return $rules
    }
    set channel [open [rules_file] r]
    set text [read $channel]
    close $channel
    set rules [dict get [::json::json2dict $text] drc_rules]
    return $rules
}

# Rule value in nanometres, by the deck's name (Cnt_f, M1_b, ...)
proc ::ogsp::draw::rule {name} {
    return [nm [dict get [load_rules] $name]]
}

#---------------------------------------------------------------------
# Row frame
#---------------------------------------------------------------------
# Vertical plan of the row in nanometres.  NMOS gates sit on the lowest
# line that pSD.j allows above the substrate tie implant and grow upward,
# PMOS gates hang from the highest line pSD.i allows below the pMOS
# implant and grow downward.  Wiring runs on the Metal1 tracks in between.

proc ::ogsp::draw::frame {template} {
    set pitch [nm [dict get $template track_y_pitch]]
    set nwell [nm [dict get $template nwell_bottom]]
    lassign [dict get $template pmos_psd] implant_bottom implant_top
    set tie_implant_top [nm [lindex [dict get $template tie_vss_psd] 2]]

    set n_bottom [expr {$tie_implant_top + [rule pSD_j]}]
    set n_top [expr {$nwell - [rule NW_d]}]
    set p_top [expr {[nm $implant_top] - [rule pSD_i]}]
    set p_bottom [expr {max($nwell + [rule NW_c], [nm $implant_bottom] + [rule pSD_i])}]

    # Gate contacts go on the track nearest the middle of the channel
    set pad_track [expr {int(round(($n_top + $p_bottom) / 2.0 / $pitch))}]
    set pad_y [expr {$pad_track * $pitch}]
    set half [expr {[rule Cnt_a] / 2}]
    if {$pad_y - $half < $n_top + [rule Cnt_e] || $pad_y + $half > $p_bottom - [rule Cnt_e]} {
        error "no gate contact track between the device rows"
    }

    return [dict create \
        pitch        $pitch \
        height       [nm [dict get $template row_height]] \
        n_bottom     $n_bottom \
        n_top        $n_top \
        p_top        $p_top \
        p_bottom     $p_bottom \
        pad_track    $pad_track \
        pad_y        $pad_y]
}

#---------------------------------------------------------------------
# Width limits
#---------------------------------------------------------------------
# Plain Tcl, so that a command line can check sizes before Magic starts.

proc ::ogsp::draw::width_limits {template} {
    variable longest_channel
    set frame [frame $template]
    set n_limit [expr {[dict get $frame n_top] - [dict get $frame n_bottom]}]
    set p_limit [expr {[dict get $frame p_top] - [dict get $frame p_bottom]}]
    set narrowest [expr {[rule Cnt_a] + 2 * [rule Cnt_c]}]
    return [dict create \
        n     [um $n_limit] \
        p     [um $p_limit] \
        l_max [format %.2f [expr {$longest_channel / 1000.0}]] \
        w_min [format %.2f [expr {$narrowest / 1000.0}]]]
}

#---------------------------------------------------------------------
# Ports from the schematic
#---------------------------------------------------------------------
# Port order of the .SUBCKT line with directions from *.PININFO, as a
# list of name and direction pairs.

proc ::ogsp::draw::cdl_ports {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set order {}
    set directions {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .SUBCKT] && [lindex $words 1] eq $name} {
            set order [lrange $words 2 end]
        } elseif {[string equal -nocase [lindex $words 0] *.PININFO]} {
            foreach item [lrange $words 1 end] {
                lassign [split $item :] port kind
                dict set directions $port [dict get {I input O output B inout} $kind]
            }
        }
    }
    if {$order eq ""} {
        error "$path has no .SUBCKT $name"
    }
    set ports {}
    foreach port $order {
        if {![dict exists $directions $port]} {
            error "$path gives no direction for $port"
        }
        lappend ports $port [dict get $directions $port]
    }
    return $ports
}

#---------------------------------------------------------------------
# Cell set-up
#---------------------------------------------------------------------
# ports: name and direction pairs in the order of the schematic's
# .SUBCKT line, for example {Y output A input VDD inout VSS inout}.

proc ::ogsp::draw::begin {name template sizes ports} {
    variable cell
    array unset cell
    load_rules

    set cell(name) $name
    set cell(template) $template
    set cell(frame) [frame $template]
    set cell(sizes) $sizes
    set cell(ports) $ports
    set cell(shapes) {}
    set cell(metal) {}
    set cell(risers) {}
    set cell(pins) {}
    set cell(strip_pins) {}
    set cell(columns) {}
    set cell(strips) {}

    set limits [width_limits $template]
    dict for {device size} $sizes {
        set w [dict get $size w]
        set l [dict get $size l]
        set row [string index $device 1]
        set limit [dict get $limits [expr {$row eq "P" ? "p" : "n"}]]
        if {$w < [dict get $limits w_min] - 1e-9 || $w > $limit + 1e-9} {
            error "$device: w $w is outside [dict get $limits w_min] to $limit"
        }
        if {$l < [rule Gat_a] / 1000.0 - 1e-9 || $l > [dict get $limits l_max] + 1e-9} {
            error "$device: l $l is outside the allowed channel lengths"
        }
    }
}

proc ::ogsp::draw::frame_value {key} {
    variable cell
    return [dict get $cell(frame) $key]
}

proc ::ogsp::draw::track_y {track} {
    return [expr {$track * [frame_value pitch]}]
}

# Half the height of a wire on a track; the gate contact track is taller so
# that its contacts get Metal1 end caps above and below.
proc ::ogsp::draw::track_half {track} {
    if {$track == [frame_value pad_track]} {
        return [expr {[rule Cnt_a] / 2 + [rule M1_c1]}]
    }
    return [expr {[rule M1_a] / 2}]
}

proc ::ogsp::draw::size_of {device key} {
    variable cell
    if {![dict exists $cell(sizes) $device $key]} {
        error "no size $key for $device"
    }
    return [nm [dict get $cell(sizes) $device $key]]
}

#---------------------------------------------------------------------
# Shape records
#---------------------------------------------------------------------
# Everything is recorded first and painted by finish, once the offset
# that puts the pins on routing tracks is known.

proc ::ogsp::draw::shape {layer x1 y1 x2 y2} {
    variable cell
    lappend cell(shapes) [list $layer \
        [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc ::ogsp::draw::metal {net x1 y1 x2 y2} {
    variable cell
    set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    lappend cell(metal) [list $net {*}$box]
    shape metal1 {*}$box
}

#---------------------------------------------------------------------
# Row description
#---------------------------------------------------------------------
# spec alternates strips and gates, starting and ending with a strip:
#   strip NAME N_NETS P_NETS
#   gate  NAME N_DEVICE P_DEVICE
# A strip net pair {left right} breaks that row's diffusion there.  Nets
# that occur only once in the row and are not ports stay uncontacted.

proc ::ogsp::draw::row {spec} {
    variable cell
    set entries {}
    foreach {kind name n_nets p_nets} $spec {
        lappend entries [list $kind $name $n_nets $p_nets]
    }
    set count [llength $entries]
    if {$count < 3 || $count % 2 == 0} {
        error "row must alternate strips and gates and end with a strip"
    }
    foreach entry $entries index [lsearch -all $entries *] {
        set expected [expr {$index % 2 ? "gate" : "strip"}]
        if {[lindex $entry 0] ne $expected} {
            error "row entry $index is [lindex $entry 0], expected $expected"
        }
    }

    # Contacted nets
    set uses {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "strip"} {
            foreach net [concat [lindex $entry 2] [lindex $entry 3]] {
                dict incr uses $net
            }
        }
    }
    set cell(contacted) {}
    dict for {net count} $uses {
        if {$count > 1 || $net in {VDD VSS} || [dict exists $cell(ports) $net]} {
            lappend cell(contacted) $net
        }
    }

    # Columns
    foreach {kind name n_device p_device} $spec {
        if {$kind ne "gate"} {
            continue
        }
        lappend cell(columns) $name
        set cell(column,$name,n) $n_device
        set cell(column,$name,p) $p_device
        foreach row {n p} device [list $n_device $p_device] {
            set cell(column,$name,$row,l) [size_of $device l]
            set cell(column,$name,$row,w) [size_of $device w]
        }
    }
    foreach {kind name n_nets p_nets} $spec {
        if {$kind eq "strip"} {
            lappend cell(strips) $name
            set cell(strip,$name,n) $n_nets
            set cell(strip,$name,p) $p_nets
        }
    }

    place_columns
    place_contacts
    draw_diffusion
    draw_gates
}

proc ::ogsp::draw::poly_left {column row} {
    variable cell
    set l $cell(column,$column,$row,l)
    return [expr {$cell(column,$column,x) - [down [expr {$l / 2}]]}]
}

proc ::ogsp::draw::poly_right {column row} {
    variable cell
    return [expr {[poly_left $column $row] + $cell(column,$column,$row,l)}]
}

proc ::ogsp::draw::is_contacted {net} {
    variable cell
    return [expr {$net in $cell(contacted)}]
}

#---------------------------------------------------------------------
# Column placement
#---------------------------------------------------------------------

# Poly-to-poly distance one row needs across a strip
proc ::ogsp::draw::strip_need {nets left right row} {
    variable cell
    set contact [rule Cnt_a]
    if {[llength $nets] == 2} {
        return [expr {2 * ([rule Cnt_f] + $contact + [rule Cnt_c]) + [rule Act_b]}]
    }
    if {[is_contacted $nets]} {
        return [expr {2 * [rule Cnt_f] + $contact}]
    }
    # An uncontacted stack node needs the drain extension rule once the
    # diffusion steps between unequal widths.
    if {$cell(column,$left,$row,w) != $cell(column,$right,$row,w)} {
        return [expr {max([rule Gat_b], [rule Act_c] + [rule Gat_d])}]
    }
    return [rule Gat_b]
}

proc ::ogsp::draw::place_columns {} {
    variable cell
    set previous ""
    set index 1
    foreach column $cell(columns) {
        if {$previous eq ""} {
            set cell(column,$column,x) 0
        } else {
            set strip [lindex $cell(strips) $index]
            set x 0
            foreach row {n p} {
                set need [strip_need $cell(strip,$strip,$row) $previous $column $row]
                set l_left $cell(column,$previous,$row,l)
                set l_right $cell(column,$column,$row,l)
                set centre [expr {[poly_left $previous $row] + $l_left + $need \
                    + [down [expr {$l_right / 2}]]}]
                set x [expr {max($x, $centre)}]
            }
            set cell(column,$column,x) $x
            incr index
        }
        set previous $column
    }
}

# Column x by name
proc ::ogsp::draw::column_x {column} {
    variable cell
    if {![info exists cell(column,$column,x)]} {
        error "no column $column"
    }
    return $cell(column,$column,x)
}

#---------------------------------------------------------------------
# Contact placement
#---------------------------------------------------------------------
# For every strip and row: the left edge of each contact column, its net
# and the diffusion height available for contacts there.

proc ::ogsp::draw::place_contacts {} {
    variable cell
    set contact [rule Cnt_a]
    set gap [rule Cnt_f]
    set last [expr {[llength $cell(strips)] - 1}]
    foreach strip $cell(strips) index [lsearch -all $cell(strips) *] {
        set left [expr {$index > 0 ? [lindex $cell(columns) [expr {$index - 1}]] : ""}]
        set right [expr {$index < $last ? [lindex $cell(columns) $index] : ""}]
        set cell(strip,$strip,left) $left
        set cell(strip,$strip,right) $right
        foreach row {n p} {
            set nets $cell(strip,$strip,$row)
            set places {}
            if {$left eq ""} {
                set edge [poly_left $right $row]
                lappend places [list $nets [expr {$edge - $gap - $contact}] \
                    $cell(column,$right,$row,w)]
            } elseif {$right eq ""} {
                set edge [poly_right $left $row]
                lappend places [list $nets [expr {$edge + $gap}] $cell(column,$left,$row,w)]
            } else {
                set edge_left [poly_right $left $row]
                set edge_right [poly_left $right $row]
                if {[llength $nets] == 2} {
                    lappend places [list [lindex $nets 0] [expr {$edge_left + $gap}] \
                        $cell(column,$left,$row,w)]
                    lappend places [list [lindex $nets 1] \
                        [expr {$edge_right - $gap - $contact}] $cell(column,$right,$row,w)]
                } else {
                    set height [expr {min($cell(column,$left,$row,w), $cell(column,$right,$row,w))}]
                    set x [down [expr {($edge_left + $edge_right - $contact) / 2}]]
                    lappend places [list $nets $x $height]
                }
            }
            set cell(strip,$strip,$row,places) $places
        }
        if {$left eq "" || $right eq ""} {
            set cell(strip,$strip,x) [expr {[lindex $places 0 1] + $contact / 2}]
        } else {
            set cell(strip,$strip,x) [down [expr {([column_x $left] + [column_x $right]) / 2}]]
        }
    }
}

# Centre of the contact of net in a strip row; without a net the strip
# must hold a single contact in that row.
proc ::ogsp::draw::contact_x {strip row {net ""}} {
    variable cell
    if {![info exists cell(strip,$strip,$row,places)]} {
        error "no strip $strip"
    }
    set found {}
    foreach place $cell(strip,$strip,$row,places) {
        if {$net eq "" || [lindex $place 0] eq $net} {
            lappend found $place
        }
    }
    if {[llength $found] != 1} {
        error "strip $strip row $row has no single contact for '$net'"
    }
    return [expr {[lindex $found 0 1] + [rule Cnt_a] / 2}]
}

# Middle of a strip, half way between its neighbouring columns
proc ::ogsp::draw::strip_x {strip} {
    variable cell
    return $cell(strip,$strip,x)
}

#---------------------------------------------------------------------
# Diffusion
#---------------------------------------------------------------------
# One rectangle per device.  Where two devices of unequal width share a
# strip, the wider one stops Gat.d short of the narrower one's gate.

proc ::ogsp::draw::row_span {row height} {
    if {$row eq "n"} {
        set bottom [frame_value n_bottom]
        return [list $bottom [expr {$bottom + $height}]]
    }
    set top [frame_value p_top]
    return [list [expr {$top - $height}] $top]
}

proc ::ogsp::draw::draw_diffusion {} {
    variable cell
    set enclosure [rule Cnt_c]
    set contact [rule Cnt_a]
    foreach column $cell(columns) index [lsearch -all $cell(columns) *] {
        set strip_left [lindex $cell(strips) $index]
        set strip_right [lindex $cell(strips) [expr {$index + 1}]]
        foreach row {n p} layer {ndiff pdiff} {
            set w $cell(column,$column,$row,w)

            set nets $cell(strip,$strip_left,$row)
            set neighbour $cell(strip,$strip_left,left)
            if {$neighbour eq "" || [llength $nets] == 2} {
                set x1 [expr {[lindex $cell(strip,$strip_left,$row,places) end 1] - $enclosure}]
            } elseif {$cell(column,$neighbour,$row,w) < $w} {
                set x1 [expr {[poly_right $neighbour $row] + [rule Gat_d]}]
            } else {
                set x1 [poly_right $neighbour $row]
            }

            set nets $cell(strip,$strip_right,$row)
            set neighbour $cell(strip,$strip_right,right)
            if {$neighbour eq "" || [llength $nets] == 2} {
                set x2 [expr {[lindex $cell(strip,$strip_right,$row,places) 0 1] \
                    + $contact + $enclosure}]
            } elseif {$cell(column,$neighbour,$row,w) < $w} {
                set x2 [expr {[poly_left $neighbour $row] - [rule Gat_d]}]
            } else {
                set x2 [poly_left $neighbour $row]
            }

            lassign [row_span $row $w] y1 y2
            shape $layer $x1 $y1 $x2 $y2
        }
    }
}

#---------------------------------------------------------------------
# Gates
#---------------------------------------------------------------------
# Each column is one poly line; its NMOS and PMOS parts meet on the gate
# contact track so that unequal lengths step where the contacts sit.

proc ::ogsp::draw::draw_gates {} {
    variable cell
    set pad_y [frame_value pad_y]
    set cap [rule Gat_c]
    foreach column $cell(columns) {
        set bottom [expr {[frame_value n_bottom] - $cap}]
        set top [expr {[frame_value p_top] + $cap}]
        shape poly [poly_left $column n] $bottom [poly_right $column n] $pad_y
        shape poly [poly_left $column p] $pad_y [poly_right $column p] $top
    }
}

#---------------------------------------------------------------------
# Gate contacts and poly links
#---------------------------------------------------------------------

# Poly contact for net at x on the gate contact track, joined to column
proc ::ogsp::draw::pad {net column x} {
    set y [frame_value pad_y]
    set half [expr {[rule Cnt_a] / 2}]
    set poly_half [expr {$half + [rule Cnt_d]}]
    set centre [column_x $column]
    shape poly [expr {min($centre, $x - $poly_half)}] [expr {$y - $poly_half}] \
        [expr {max($centre, $x + $poly_half)}] [expr {$y + $poly_half}]
    shape pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set metal_half [track_half [frame_value pad_track]]
    metal $net [expr {$x - $half}] [expr {$y - $metal_half}] [expr {$x + $half}] \
        [expr {$y + $metal_half}]
}

# Poly link between two neighbouring columns of the same net
proc ::ogsp::draw::bridge {left right} {
    set y [frame_value pad_y]
    set poly_half [expr {[rule Cnt_a] / 2 + [rule Cnt_d]}]
    shape poly [column_x $left] [expr {$y - $poly_half}] [column_x $right] [expr {$y + $poly_half}]
}

#---------------------------------------------------------------------
# Metal1 wiring
#---------------------------------------------------------------------

# Horizontal wire on a track between two centre points
proc ::ogsp::draw::wire {net track x1 x2} {
    set y [track_y $track]
    set half [track_half $track]
    set end [expr {[rule M1_a] / 2}]
    metal $net [expr {min($x1, $x2) - $end}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $end}] [expr {$y + $half}]
}

# Vertical wire at x between two tracks
proc ::ogsp::draw::jog {net x track1 track2} {
    set half [expr {[rule M1_a] / 2}]
    set y1 [track_y $track1]
    set y2 [track_y $track2]
    metal $net [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] \
        [expr {max($y1, $y2) + $half}]
}

# Contact column of net in a strip row, run up or down to a track
proc ::ogsp::draw::riser {net strip row track} {
    variable cell
    set x [contact_x $strip $row $net]
    if {![is_contacted $net]} {
        error "$net in strip $strip is not a contacted net"
    }
    lappend cell(risers) [list $strip $row $net $x [track_y $track]]
}

#---------------------------------------------------------------------
# Pins
#---------------------------------------------------------------------

# Pin along a track from x1 to x2 (centre points).  The wire is made tall
# enough to hold a Via1, whose end caps then lie along the track, and is
# kept whole so that it holds as many routing track points as it spans.
proc ::ogsp::draw::pin {net track x1 x2} {
    variable cell
    set half [expr {max([track_half $track], [rule V1_a] / 2 + [rule V1_c])}]
    set reach [expr {[rule V1_a] / 2 + [rule V1_c1]}]
    set y [track_y $track]
    set end [expr {[rule M1_a] / 2}]
    set left [expr {min($x1, $x2) - $end}]
    set right [expr {max($x1, $x2) + $end}]
    metal $net $left [expr {$y - $half}] $right [expr {$y + $half}]
    lappend cell(pins) [list $net $left [expr {$y - $half}] $right [expr {$y + $half}] $reach]
}

# Pin on the contact column of net in a strip: the column is widened
# around one routing track point on the first of the given tracks that
# has room for it.
proc ::ogsp::draw::strip_pin {net strip row tracks} {
    variable cell
    set heights [lmap track $tracks {track_y $track}]
    lappend cell(strip_pins) [list $net [contact_x $strip $row $net] $heights]
}

#---------------------------------------------------------------------
# Contact columns
#---------------------------------------------------------------------
# Contacts fill the diffusion except where Metal1 of another net passes
# within M1.b of the column, on the side away from where the column
# connects.  Supply contacts connect to their rail.

proc ::ogsp::draw::free_span {net x1 x2 y} {
    variable cell
    set space [rule M1_b]
    set low -1000000
    set high 1000000
    foreach item $cell(metal) {
        lassign $item other bx1 by1 bx2 by2
        if {$other eq $net} {
            continue
        }
        if {$bx2 <= $x1 - $space || $bx1 >= $x2 + $space} {
            continue
        }
        set keep_low [expr {$by1 - $space}]
        set keep_high [expr {$by2 + $space}]
        if {$y > $keep_low && $y < $keep_high} {
            error "$net at x [um $x1] meets $other at y [um $y]"
        }
        if {$keep_high <= $y} {
            set low [expr {max($low, $keep_high)}]
        } else {
            set high [expr {min($high, $keep_low)}]
        }
    }
    return [list $low $high]
}

proc ::ogsp::draw::contact_column {strip row net x target} {
    variable cell
    set contact [rule Cnt_a]
    set pitch [expr {$contact + [rule Cnt_b]}]
    set cap [rule M1_c1]
    set height ""
    foreach place $cell(strip,$strip,$row,places) {
        if {[lindex $place 0] eq $net} {
            set height [lindex $place 2]
        }
    }
    lassign [row_span $row $height] y1 y2
    set bottom [expr {$y1 + [rule Cnt_c]}]
    set top [expr {$y2 - [rule Cnt_c]}]
    set x1 [expr {$x - $contact / 2}]
    set x2 [expr {$x1 + $contact}]
    lassign [free_span $net $x1 $x2 $target] low high
    set bottom [expr {max($bottom, $low + $cap)}]
    set top [expr {min($top, $high - $cap)}]
    if {$top - $bottom < $contact} {
        error "no room for a contact on $net in strip $strip row $row"
    }
    set count [expr {($top - $bottom - $contact) / $pitch + 1}]
    set span [expr {$count * $contact + ($count - 1) * [rule Cnt_b]}]
    set start [down [expr {$bottom + ($top - $bottom - $span) / 2}]]
    set layer [expr {$row eq "n" ? "ndc" : "pdc"}]
    for {set index 0} {$index < $count} {incr index} {
        set y [expr {$start + $index * $pitch}]
        shape $layer $x1 $y $x2 [expr {$y + $contact}]
    }
    set end [expr {$start + $span}]
    metal $net $x1 [expr {min($start - $cap, $target)}] $x2 [expr {max($end + $cap, $target)}]
}

proc ::ogsp::draw::draw_contacts {} {
    variable cell
    set done {}
    foreach riser $cell(risers) {
        lassign $riser strip row net x target
        contact_column $strip $row $net $x $target
        lappend done [list $strip $row $net]
    }
    set height [frame_value height]
    foreach strip $cell(strips) {
        foreach row {n p} {
            foreach place $cell(strip,$strip,$row,places) {
                lassign $place net left
                set x [expr {$left + [rule Cnt_a] / 2}]
                if {($row eq "n" && $net eq "VSS") || ($row eq "p" && $net eq "VDD")} {
                    contact_column $strip $row $net $x [expr {$row eq "n" ? 0 : $height}]
                } elseif {[is_contacted $net] && [list $strip $row $net] ni $done} {
                    error "$net in strip $strip row $row is contacted but not wired"
                }
            }
        }
    }
}

#---------------------------------------------------------------------
# Strip pins
#---------------------------------------------------------------------
# Room to either side of a contact column over a height range, as the
# nearest Metal1 edges of other nets; the cell edges are applied later.
# Empty when another net crosses the column there.

proc ::ogsp::draw::side_room {net x y1 y2} {
    variable cell
    set space [rule M1_b]
    set half [expr {[rule M1_a] / 2}]
    set left -1000000
    set right 1000000
    foreach item $cell(metal) {
        lassign $item other bx1 by1 bx2 by2
        if {$other eq $net || $by2 <= $y1 - $space || $by1 >= $y2 + $space} {
            continue
        }
        if {$bx2 <= $x - $half} {
            set left [expr {max($left, $bx2 + $space)}]
        } elseif {$bx1 >= $x + $half} {
            set right [expr {min($right, $bx1 - $space)}]
        } else {
            return {}
        }
    }
    return [list $left $right]
}

#---------------------------------------------------------------------
# Row bounds and pin alignment
#---------------------------------------------------------------------
# Routing tracks lie on the site grid from the cell origin, so the whole
# drawing is shifted until every pin holds a track point and the cell
# keeps its edge margins.  A site is added when no shift works.

proc ::ogsp::draw::extents {} {
    variable cell
    set margins [dict create \
        ndiff  [margin_diffusion] \
        pdiff  [margin_diffusion] \
        poly   [expr {[rule Gat_b] / 2}] \
        metal1 [expr {[rule M1_b] / 2}]]
    set low 1000000
    set high -1000000
    foreach item $cell(shapes) {
        lassign $item layer x1 y1 x2 y2
        if {![dict exists $margins $layer]} {
            continue
        }
        set margin [dict get $margins $layer]
        set low [expr {min($low, $x1 - $margin)}]
        set high [expr {max($high, $x2 + $margin)}]
    }
    return [list $low $high]
}

# Diffusion stays far enough inside the cell that its own pSD bloat ends
# within the row's pSD overhang.
proc ::ogsp::draw::margin_diffusion {} {
    variable cell
    set overhang [nm [lindex [dict get $cell(template) tie_vss_psd] 0]]
    return [expr {max([up [expr {[rule Act_b] / 2}]], [rule pSD_c] - $overhang)}]
}

proc ::ogsp::draw::track_points {low high reach site} {
    set first [up [expr {$low + $reach}] $site]
    set count 0
    for {set x $first} {$x + $reach <= $high} {incr x $site} {
        incr count
    }
    return [list $count $first]
}

proc ::ogsp::draw::pin_points {width shift} {
    variable cell
    set site [nm [dict get $cell(template) site_width]]
    set edge [expr {[rule M1_b] / 2}]
    set via [expr {[rule V1_a] / 2 + [rule V1_c]}]
    set fewest 1000
    set placed {}
    foreach item $cell(pins) {
        lassign $item net x1 y1 x2 y2 reach
        lassign [track_points [expr {$x1 + $shift}] [expr {$x2 + $shift}] $reach $site] count
        set fewest [expr {min($fewest, $count)}]
    }
    foreach item $cell(strip_pins) {
        lassign $item net x choices
        set centre [expr {$x + $shift}]
        set best ""
        foreach choice $choices {
            lassign $choice y1 y2 left right
            set low [expr {max($left + $shift, $edge)}]
            set high [expr {min($right + $shift, $width - $edge)}]
            set first [up [expr {$low + $via}] $site]
            for {set track $first} {$track + $via <= $high} {incr track $site} {
                if {$best eq "" || abs($track - $centre) < abs([lindex $best 0] - $centre)} {
                    set best [list $track $y1 $y2]
                }
            }
        }
        if {$best eq ""} {
            set fewest 0
        }
        lappend placed $best
    }
    return [list $fewest $placed]
}

proc ::ogsp::draw::align {} {
    variable cell
    set site [nm [dict get $cell(template) site_width]]
    lassign [extents] low high
    set width [up [expr {$high - $low}] $site]
    for {set extra 0} {$extra < 3} {incr extra} {
        set best ""
        for {set shift [expr {-$low}]} {$shift + $high <= $width} {incr shift 5} {
            lassign [pin_points $width $shift] fewest placed
            if {$fewest == 0} {
                continue
            }
            set balance [expr {abs(($shift + $low) - ($width - $shift - $high))}]
            set score [list $fewest [expr {-$balance}]]
            if {$best eq "" || [lindex $score 0] > [lindex $best 0 0] || \
                    ([lindex $score 0] == [lindex $best 0 0] && [lindex $score 1] > [lindex $best 0 1])} {
                set best [list $score $shift $placed]
            }
        }
        if {$best ne ""} {
            return [list $width [lindex $best 1] [lindex $best 2]]
        }
        incr width $site
    }
    error "no shift puts every pin of $cell(name) on a routing track"
}

#---------------------------------------------------------------------
# Painting
#---------------------------------------------------------------------

proc ::ogsp::draw::paint_box {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc ::ogsp::draw::paint_all {shift} {
    variable cell
    # Contacts go last so that they replace the diffusion and poly below
    foreach group {{nwell} {ndiff pdiff psd nsd} {poly} {metal1} {ndc pdc pc psc nsc}} {
        foreach item $cell(shapes) {
            lassign $item layer x1 y1 x2 y2
            if {$layer in $group} {
                paint_box $layer [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2
            }
        }
    }
}

#---------------------------------------------------------------------
# Rails, ties and wells
#---------------------------------------------------------------------

proc ::ogsp::draw::draw_frame {width} {
    variable cell
    set template $cell(template)
    set height [frame_value height]
    set site [nm [dict get $template site_width]]
    set rail [expr {[nm [dict get $template rail_width]] / 2}]
    set contact [rule Cnt_a]
    set overhang [nm [dict get $template nwell_overhang]]

    shape nwell [expr {-$overhang}] [nm [dict get $template nwell_bottom]] \
        [expr {$width + $overhang}] [nm [dict get $template nwell_top]]

    lassign [dict get $template tie_vss] y1 y2
    shape psd 0 [nm $y1] $width [nm $y2]
    lassign [dict get $template tie_vdd] y1 y2
    shape nsd 0 [nm $y1] $width [nm $y2]

    # One tie contact in the middle of every site
    for {set x [expr {$site / 2}]} {$x < $width} {incr x $site} {
        set x1 [expr {$x - $contact / 2}]
        shape psc $x1 [expr {-$contact / 2}] [expr {$x1 + $contact}] [expr {$contact / 2}]
        shape nsc $x1 [expr {$height - $contact / 2}] [expr {$x1 + $contact}] \
            [expr {$height + $contact / 2}]
    }

    metal VSS 0 [expr {-$rail}] $width $rail
    metal VDD 0 [expr {$height - $rail}] $width [expr {$height + $rail}]
}

# pSD as the kit draws it: full-width stripes over the substrate tie and
# the PMOS row.  Magic derives its own pSD from the diffusion; these mask
# hints are merged into it on GDS output.
proc ::ogsp::draw::implant_hints {width} {
    variable cell
    set template $cell(template)
    lassign [dict get $template tie_vss_psd] overhang y1 y2
    lassign [dict get $template pmos_psd] p1 p2
    set x1 [um [expr {-[nm $overhang]}]]
    set x2 [um [expr {$width + [nm $overhang]}]]
    return [list $x1 $y1 $x2 $y2 $x1 $p1 $x2 $p2]
}

#---------------------------------------------------------------------
# Ports
#---------------------------------------------------------------------

proc ::ogsp::draw::make_ports {width shift areas} {
    variable cell
    set height [frame_value height]
    set rail [expr {[nm [dict get $cell(template) rail_width]] / 2}]
    dict set areas VSS [list 0 [expr {-$rail}] $width $rail]
    dict set areas VDD [list 0 [expr {$height - $rail}] $width [expr {$height + $rail}]]

    set index 0
    foreach {net direction} $cell(ports) {
        if {![dict exists $areas $net]} {
            error "port $net has no pin"
        }
        lassign [dict get $areas $net] x1 y1 x2 y2
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        label $net c metal1
        port make [incr index]
        port class $direction
        switch -- $net {
            VDD     { port use power }
            VSS     { port use ground }
            default { port use signal }
        }
    }
}

#---------------------------------------------------------------------
# Finishing
#---------------------------------------------------------------------

proc ::ogsp::draw::finish {} {
    variable cell
    draw_contacts

    set via_long [expr {[rule V1_a] / 2 + [rule V1_c1]}]
    set via_short [expr {[rule V1_a] / 2 + [rule V1_c]}]
    set half [expr {[rule M1_a] / 2}]
    set resolved {}
    foreach item $cell(strip_pins) {
        lassign $item net x heights
        set choices {}
        foreach y $heights {
            set y1 [expr {$y - $via_long}]
            set y2 [expr {$y + $via_long}]
            set room [side_room $net $x $y1 $y2]
            if {$room ne ""} {
                lappend choices [list $y1 $y2 {*}$room]
            }
        }
        lappend resolved [list $net $x $choices]
    }
    set cell(strip_pins) $resolved

    lassign [align] width shift placed

    # Pin areas in cell coordinates, for the port labels
    set areas {}
    foreach item $cell(pins) {
        lassign $item net x1 y1 x2 y2
        dict set areas $net [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
    }
    foreach item $cell(strip_pins) choice $placed {
        lassign $item net x
        lassign $choice track y1 y2
        set x1 [expr {min($x - $half, $track - $shift - $via_short)}]
        set x2 [expr {max($x + $half, $track - $shift + $via_short)}]
        metal $net $x1 $y1 $x2 $y2
        dict set areas $net [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
    }

    # Frame shapes are drawn in cell coordinates
    set body $cell(shapes)
    set cell(shapes) {}
    draw_frame $width

    if {$cell(name) ni [cellname list allcells]} {
        cellname create $cell(name)
    }
    load $cell(name)
    box values -100um -100um 100um 100um
    erase
    erase labels
    paint_all 0
    set cell(shapes) $body
    paint_all $shift

    property FIXED_BBOX "0 0 [um $width] [um [frame_value height]]"
    property MASKHINTS_PSD [implant_hints $width]
    property LEFclass CORE
    property LEFsite [dict get $cell(template) site_name]
    property LEFsymmetry "X Y"

    make_ports $width $shift $areas
    box values 0 0 0 0
    return [dict create width [um $width] shift [um $shift]]
}
