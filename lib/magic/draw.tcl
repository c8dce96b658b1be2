# ------------------------------------------------------------------------------
# draw.tcl : Magic drawing procedures for ogsp single-row cells
# ------------------------------------------------------------------------------

package require json

namespace eval ::ogsp::draw {
    variable rules {}
    variable cell
    array set cell {}

    # Longest channel the row accepts, in nm
    variable channel_limit 500

    # Most fingers a device is drawn with
    variable finger_limit 2
}

#----------------------------------------------------------------
# Units
#----------------------------------------------------------------
# Geometry is held in integer nanometres and turned into microns only
# when painted, which keeps every edge on the 5 nm grid.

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

#----------------------------------------------------------------
# Rules: values from the kit's KLayout deck
#----------------------------------------------------------------

proc ::ogsp::draw::rules_file {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc \
        rule_decks sg13g2_tech_default.json]
}

proc ::ogsp::draw::load_rules {} {
    variable rules
    if {[dict size $rules] == 0} {
        set channel [open [rules_file] r]
        set text [read $channel]
        close $channel
        set rules [dict get [::json::json2dict $text] drc_rules]
    }
    return $rules
}

# Value in nm by the deck's name, for example Cnt_f
proc ::ogsp::draw::rule {name} {
    return [nm [dict get [load_rules] $name]]
}

#----------------------------------------------------------------
# Frame: vertical plan of the row
#----------------------------------------------------------------
# NMOS gates start on the lowest line pSD.j allows above the substrate
# tie implant and grow upward.  PMOS gates hang from the highest line
# pSD.i allows under the pMOS implant and grow downward.

proc ::ogsp::draw::frame {template} {
    set pitch [nm [dict get $template track_y_pitch]]
    set nwell [nm [dict get $template nwell_bottom]]
    lassign [dict get $template pmos_psd] implant_bottom implant_top
    set tie_implant [nm [lindex [dict get $template tie_vss_psd] 2]]

    set n_bottom [expr {$tie_implant + [rule pSD_j]}]
    set n_top [expr {$nwell - [rule NW_d]}]
    set p_top [expr {[nm $implant_top] - [rule pSD_i]}]
    set p_bottom [expr {max($nwell + [rule NW_c], [nm $implant_bottom] + [rule pSD_i])}]

    # Gate contacts on the track nearest the channel middle
    set pad_track [expr {int(round(($n_top + $p_bottom) / 2.0 / $pitch))}]
    set pad_y [expr {$pad_track * $pitch}]
    set half [expr {[rule Cnt_a] / 2}]
    if {$pad_y - $half < $n_top + [rule Cnt_e] || $pad_y + $half > $p_bottom - [rule Cnt_e]} {
        error "no gate contact track fits between the device rows"
    }

    return [dict create \
        pitch      $pitch \
        height     [nm [dict get $template row_height]] \
        n_bottom   $n_bottom \
        n_top      $n_top \
        p_top      $p_top \
        p_bottom   $p_bottom \
        pad_track  $pad_track \
        pad_y      $pad_y]
}

#----------------------------------------------------------------
# Frame: width limits
#----------------------------------------------------------------
# Plain Tcl without Magic commands, so that the command line can call
# it from tclsh.

proc ::ogsp::draw::width_limits {template} {
    variable channel_limit
    variable finger_limit
    set frame [frame $template]
    set n_limit [expr {[dict get $frame n_top] - [dict get $frame n_bottom]}]
    set p_limit [expr {[dict get $frame p_top] - [dict get $frame p_bottom]}]
    return [dict create \
        n           [um $n_limit] \
        p           [um $p_limit] \
        fingers     $finger_limit \
        n_max       [um [expr {$finger_limit * $n_limit}]] \
        p_max       [um [expr {$finger_limit * $p_limit}]] \
        l_max       [format %.2f [expr {$channel_limit / 1000.0}]] \
        w_min       [format %.2f [expr {[contact_height] / 1000.0}]] \
        finger_min  [format %.2f [expr {[rule Act_a] / 1000.0}]]]
}

# Least diffusion height that holds a contact
proc ::ogsp::draw::contact_height {} {
    return [expr {[rule Cnt_a] + 2 * [rule Cnt_c]}]
}

#----------------------------------------------------------------
# Schematic: port order and directions
#----------------------------------------------------------------
# Name and direction pairs in .SUBCKT order, directions from *.PININFO

proc ::ogsp::draw::cdl_ports {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set order {}
    set directions {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq ".SUBCKT" && [lindex $words 1] eq $name} {
            set order [lrange $words 2 end]
        } elseif {$keyword eq "*.PININFO"} {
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

#----------------------------------------------------------------
# Cell: set-up and size checks
#----------------------------------------------------------------

proc ::ogsp::draw::begin {name template sizes ports} {
    variable cell
    array unset cell
    load_rules

    set cell(name)        $name
    set cell(template)    $template
    set cell(frame)       [frame $template]
    set cell(sizes)       $sizes
    set cell(ports)       $ports
    set cell(shapes)      {}
    set cell(metal)       {}
    set cell(risers)      {}
    set cell(pins)        {}
    set cell(strip_pins)  {}
    set cell(columns)     {}
    set cell(strips)      {}

    set limits [width_limits $template]
    set w_min [dict get $limits w_min]
    dict for {device size} $sizes {
        switch -glob -- $device {
            MN*     { set w_max [dict get $limits n_max] }
            MP*     { set w_max [dict get $limits p_max] }
            default { error "$device is neither MN* nor MP*" }
        }
        set w [nm [dict get $size w]]
        set l [nm [dict get $size l]]
        if {$w < [nm $w_min] || $w > [nm $w_max]} {
            error "$device: w [dict get $size w] is outside $w_min to $w_max"
        }
        if {$l < [rule Gat_a] || $l > [nm [dict get $limits l_max]]} {
            error "$device: l [dict get $size l] is outside [um [rule Gat_a]] to\
                [dict get $limits l_max]"
        }
        if {$w % 5 || $l % 5} {
            error "$device: size is off the [um [rule grid]] grid"
        }
    }

    # One finger count for every device
    fingers
}

# Finger count of a sizing, the same for every device
proc ::ogsp::draw::fingers {{sizes ""}} {
    variable cell
    if {$sizes eq ""} {
        set sizes $cell(sizes)
    }
    set counts [lsort -unique [lmap {device size} $sizes {
        expr {[dict exists $size ng] ? [dict get $size ng] : 1}
    }]]
    if {[llength $counts] != 1} {
        error "devices differ in finger count: [join $counts {, }]"
    }
    return [lindex $counts 0]
}

proc ::ogsp::draw::frame_value {key} {
    variable cell
    return [dict get $cell(frame) $key]
}

proc ::ogsp::draw::track_y {track} {
    return [expr {$track * [frame_value pitch]}]
}

# Half height of a wire on a track.  The gate contact track is taller so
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

#----------------------------------------------------------------
# Shapes: recorded now, painted by finish
#----------------------------------------------------------------
# Painting waits for the shift that puts the pins on routing tracks.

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

#----------------------------------------------------------------
# Row: devices in columns
#----------------------------------------------------------------
# spec alternates strips and gates and starts and ends with a strip:
#   strip NAME N_NETS P_NETS
#   gate  NAME N_DEVICE P_DEVICE
# A net pair {left right} breaks that row's diffusion at the strip.  A
# net seen once in the strips and not a port is a stack node and gets no
# contact.  A device named in several gate entries is drawn as that many
# fingers of equal width.

proc ::ogsp::draw::row {spec} {
    variable cell
    set index 0
    set uses {}
    set counts {}
    foreach {kind name first second} $spec {
        if {$kind eq "gate"} {
            dict incr counts $first
            dict incr counts $second
        }
    }
    foreach {kind name first second} $spec {
        set expected [expr {$index % 2 ? "gate" : "strip"}]
        if {$kind ne $expected} {
            error "row entry $index is $kind, expected $expected"
        }
        if {$kind eq "gate"} {
            lappend cell(columns) $name
            foreach row {n p} device [list $first $second] {
                set cell(column,$name,$row) $device
                set cell(column,$name,$row,l) [size_of $device l]
                set cell(column,$name,$row,w) [finger_width $device [dict get $counts $device]]
            }
        } else {
            lappend cell(strips) $name
            set cell(strip,$name,n) $first
            set cell(strip,$name,p) $second
            foreach net [concat $first $second] {
                dict incr uses $net
            }
        }
        incr index
    }
    if {$index < 3 || $index % 2 == 0} {
        error "row must start and end with a strip"
    }
    set placed [concat {*}[lmap column $cell(columns) {
        list $cell(column,$column,n) $cell(column,$column,p)
    }]]
    foreach device [dict keys $cell(sizes)] {
        if {[lsearch -exact $placed $device] < 0} {
            error "$device is not placed in the row"
        }
    }

    # Contacted nets
    set cell(contacted) {}
    dict for {net count} $uses {
        if {$count > 1 || $net in {VDD VSS} || [dict exists $cell(ports) $net]} {
            lappend cell(contacted) $net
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

# Width of one finger of a device named in count gate entries
proc ::ogsp::draw::finger_width {device count} {
    variable cell
    set w [size_of $device w]
    set ng [expr {[dict exists $cell(sizes) $device ng] ? [dict get $cell(sizes) $device ng] : 1}]
    if {$count != $ng} {
        error "$device has $ng fingers but $count gate entries"
    }
    if {$w % (5 * $count)} {
        error "$device: w [um $w] does not split into $count fingers on the [um [rule grid]] grid"
    }
    set finger [expr {$w / $count}]
    set limits [width_limits $cell(template)]
    switch -glob -- $device {
        MN*     { set room [nm [dict get $limits n]] }
        default { set room [nm [dict get $limits p]] }
    }
    # Only a folded device may have fingers narrower than a contact
    set least [dict get $limits [expr {$count > 1 ? "finger_min" : "w_min"}]]
    if {$finger < [nm $least] || $finger > $room} {
        error "$device: finger w [um $finger] is outside $least to [um $room]"
    }
    return $finger
}

# Finger width of a column's device in one row
proc ::ogsp::draw::column_width {column row} {
    variable cell
    return $cell(column,$column,$row,w)
}

proc ::ogsp::draw::is_contacted {net} {
    variable cell
    return [expr {$net in $cell(contacted)}]
}

#----------------------------------------------------------------
# Row: diffusion steps
#----------------------------------------------------------------
# Diffusion taller than the finger of a gate beside it steps up Gat.d
# clear of that gate.  A stack node between unequal fingers steps so,
# and so does the contact pad of a finger narrower than a contact, which
# keeps the finger's width under its gate.

proc ::ogsp::draw::step_clear {column row height} {
    variable cell
    if {$cell(column,$column,$row,w) < $height} {
        return [rule Gat_d]
    }
    return 0
}

# Diffusion height at a contact between fingers of the given widths
proc ::ogsp::draw::pad_height {widths} {
    return [expr {max([tcl::mathfunc::min {*}$widths], [contact_height])}]
}

# Gate to contact space.  Behind a step the contact also keeps its Cnt.c
# enclosure from the step's edge.
proc ::ogsp::draw::contact_gap {column row height} {
    set step [step_clear $column $row $height]
    if {$step == 0} {
        return [rule Cnt_f]
    }
    return [expr {max([rule Cnt_f], $step + [rule Cnt_c])}]
}

#----------------------------------------------------------------
# Row: contact places
#----------------------------------------------------------------
# A strip row holds one place for each net, or two where its diffusion
# breaks.  A place is a list of net, the gates before and after it
# (empty at a cell end or a break), its diffusion height and the gate to
# contact space on either side.

proc ::ogsp::draw::row_places {strip row} {
    variable cell
    set nets $cell(strip,$strip,$row)
    set left $cell(strip,$strip,left)
    set right $cell(strip,$strip,right)
    if {[llength $nets] != 2 || $left eq "" || $right eq ""} {
        set nets [list $nets]
    }
    set last [expr {[llength $nets] - 1}]
    set places {}
    set index 0
    foreach net $nets {
        set before [expr {$index == 0 ? $left : ""}]
        set after [expr {$index == $last ? $right : ""}]
        incr index
        set gates [lsearch -all -inline -not -exact [list $before $after] ""]
        set widths [lmap gate $gates {set cell(column,$gate,$row,w)}]
        if {![is_contacted $net]} {
            lappend places [list $net $before $after [tcl::mathfunc::min {*}$widths] 0 0]
            continue
        }
        set height [pad_height $widths]
        set gaps [lmap gate [list $before $after] {
            expr {$gate eq "" ? 0 : [contact_gap $gate $row $height]}
        }]
        lappend places [list $net $before $after $height {*}$gaps]
    }
    return $places
}

# A net in the same place in both rows is drawn on one contact column,
# so that its risers meet, and it keeps the larger space of the two rows.
proc ::ogsp::draw::strip_places {strip row} {
    set places [row_places $strip $row]
    set others [row_places $strip [expr {$row eq "n" ? "p" : "n"}]]
    if {[llength $places] != [llength $others]} {
        return $places
    }
    set index 0
    foreach place $places other $others {
        if {[lindex $place 0] eq [lindex $other 0]} {
            foreach item {4 5} {
                lset places $index $item [expr {max([lindex $place $item], [lindex $other $item])}]
            }
        }
        incr index
    }
    return $places
}

#----------------------------------------------------------------
# Row: column placement
#----------------------------------------------------------------

# Poly-to-poly space one row needs across a strip
proc ::ogsp::draw::strip_need {strip row} {
    variable cell
    set contact [rule Cnt_a]
    set places [strip_places $strip $row]
    if {[llength $places] == 2} {
        set ends [expr {2 * ($contact + [rule Cnt_c]) + [rule Act_b]}]
        return [expr {[lindex $places 0 4] + $ends + [lindex $places 1 5]}]
    }
    lassign [lindex $places 0] net left right height gap_left gap_right
    if {[is_contacted $net]} {
        return [expr {$gap_left + $contact + $gap_right}]
    }
    # A stack node between unequal widths gets a diffusion step, and the
    # wider gate then needs its full drain extension before the step.
    if {$cell(column,$left,$row,w) != $cell(column,$right,$row,w)} {
        return [expr {max([rule Gat_b], [rule Act_c] + [rule Gat_d])}]
    }
    return [rule Gat_b]
}

proc ::ogsp::draw::place_columns {} {
    variable cell
    set last [expr {[llength $cell(strips)] - 1}]
    set index 0
    foreach strip $cell(strips) {
        set left [expr {$index > 0 ? [lindex $cell(columns) [expr {$index - 1}]] : ""}]
        set right [expr {$index < $last ? [lindex $cell(columns) $index] : ""}]
        set cell(strip,$strip,left) $left
        set cell(strip,$strip,right) $right
        incr index
    }

    set previous ""
    set index 0
    foreach column $cell(columns) {
        set x 0
        if {$previous ne ""} {
            set strip [lindex $cell(strips) $index]
            foreach row {n p} {
                set need [strip_need $strip $row]
                set half [down [expr {$cell(column,$column,$row,l) / 2}]]
                set x [expr {max($x, [poly_right $previous $row] + $need + $half)}]
            }
        }
        set cell(column,$column,x) $x
        set previous $column
        incr index
    }
}

proc ::ogsp::draw::column_x {column} {
    variable cell
    if {![info exists cell(column,$column,x)]} {
        error "no column $column"
    }
    return $cell(column,$column,x)
}

#----------------------------------------------------------------
# Row: contact placement
#----------------------------------------------------------------
# Each strip row keeps a list of places: net, left edge of the contact
# column, the diffusion height available to it and the gates before and
# after it.

proc ::ogsp::draw::place_contacts {} {
    variable cell
    set contact [rule Cnt_a]
    foreach strip $cell(strips) {
        set left $cell(strip,$strip,left)
        set right $cell(strip,$strip,right)
        foreach row {n p} {
            set places {}
            foreach place [strip_places $strip $row] {
                lassign $place net before after height gap_before gap_after
                if {$before ne ""} {
                    set low [expr {[poly_right $before $row] + $gap_before}]
                }
                if {$after ne ""} {
                    set high [expr {[poly_left $after $row] - $gap_after - $contact}]
                }
                if {$before eq ""} {
                    set x $high
                } elseif {$after eq ""} {
                    set x $low
                } else {
                    set x [down [expr {([poly_right $before $row] + [poly_left $after $row] \
                        - $contact) / 2}]]
                    if {[is_contacted $net]} {
                        # A step on one side only moves the contact off the middle
                        set x [expr {min(max($x, $low), $high)}]
                    }
                }
                lappend places [list $net $x $height $before $after]
            }
            set cell(strip,$strip,$row,places) $places
        }

        if {$left eq "" || $right eq ""} {
            # End contacts line up across the rows, on the outer one
            set n_x [lindex $cell(strip,$strip,n,places) 0 1]
            set p_x [lindex $cell(strip,$strip,p,places) 0 1]
            set x [expr {$left eq "" ? min($n_x, $p_x) : max($n_x, $p_x)}]
            foreach row {n p} {
                lset cell(strip,$strip,$row,places) 0 1 $x
            }
            set cell(strip,$strip,x) [expr {$x + $contact / 2}]
        } else {
            set cell(strip,$strip,x) [down [expr {([column_x $left] + [column_x $right]) / 2}]]
        }
    }
}

# Centre of the contact column of net in a strip row.  Without a net the
# row must hold a single contact column there.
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

# Half way between the columns either side of a strip
proc ::ogsp::draw::strip_x {strip} {
    variable cell
    return $cell(strip,$strip,x)
}

#----------------------------------------------------------------
# Row: diffusion
#----------------------------------------------------------------
# One rectangle per device.  Where two devices of unequal width share a
# strip, the wider one stops Gat.d short of the narrower one's gate.
# A contact beside a finger narrower than a contact gets a pad of the
# contact's height, which steps the same way.

proc ::ogsp::draw::row_span {row width} {
    if {$row eq "n"} {
        set bottom [frame_value n_bottom]
        return [list $bottom [expr {$bottom + $width}]]
    }
    set top [frame_value p_top]
    return [list [expr {$top - $width}] $top]
}

proc ::ogsp::draw::draw_diffusion {} {
    variable cell
    set enclosure [rule Cnt_c]
    set contact [rule Cnt_a]
    set index 0
    foreach column $cell(columns) {
        set before [lindex $cell(strips) $index]
        set after [lindex $cell(strips) [expr {$index + 1}]]
        foreach row {n p} layer {ndiff pdiff} {
            set w $cell(column,$column,$row,w)

            set neighbour $cell(strip,$before,left)
            if {$neighbour eq "" || [llength $cell(strip,$before,$row)] == 2} {
                set x1 [expr {[lindex $cell(strip,$before,$row,places) end 1] - $enclosure}]
            } else {
                set x1 [expr {[poly_right $neighbour $row] + [step_clear $neighbour $row $w]}]
            }

            set neighbour $cell(strip,$after,right)
            if {$neighbour eq "" || [llength $cell(strip,$after,$row)] == 2} {
                set x2 [expr {[lindex $cell(strip,$after,$row,places) 0 1] + $contact + $enclosure}]
            } else {
                set x2 [expr {[poly_left $neighbour $row] - [step_clear $neighbour $row $w]}]
            }

            lassign [row_span $row $w] y1 y2
            shape $layer $x1 $y1 $x2 $y2
        }
        incr index
    }

    # Contact pads
    foreach strip $cell(strips) {
        foreach row {n p} layer {ndiff pdiff} {
            foreach place $cell(strip,$strip,$row,places) {
                lassign $place net x height before after
                set gates [lsearch -all -inline -not -exact [list $before $after] ""]
                set narrowest [tcl::mathfunc::min {*}[lmap gate $gates {
                    set cell(column,$gate,$row,w)
                }]]
                if {![is_contacted $net] || $narrowest >= $height} {
                    continue
                }
                if {$before eq ""} {
                    set x1 [expr {$x - $enclosure}]
                } else {
                    set x1 [expr {[poly_right $before $row] + [step_clear $before $row $height]}]
                }
                if {$after eq ""} {
                    set x2 [expr {$x + $contact + $enclosure}]
                } else {
                    set x2 [expr {[poly_left $after $row] - [step_clear $after $row $height]}]
                }
                lassign [row_span $row $height] y1 y2
                shape $layer $x1 $y1 $x2 $y2
            }
        }
    }
}

#----------------------------------------------------------------
# Row: gates
#----------------------------------------------------------------
# The NMOS and PMOS parts of a column meet on the gate contact track,
# so a change of length steps where the gate contacts sit.

proc ::ogsp::draw::draw_gates {} {
    variable cell
    set pad_y [frame_value pad_y]
    set bottom [expr {[frame_value n_bottom] - [rule Gat_c]}]
    set top [expr {[frame_value p_top] + [rule Gat_c]}]
    foreach column $cell(columns) {
        shape poly [poly_left $column n] $bottom [poly_right $column n] $pad_y
        shape poly [poly_left $column p] $pad_y [poly_right $column p] $top
    }
}

#----------------------------------------------------------------
# Gate contacts: poly pads and links
#----------------------------------------------------------------

# Pad centre range on a column, Gat.b clear of both neighbours
proc ::ogsp::draw::pad_limits {column} {
    variable cell
    set reach [expr {[rule Cnt_a] / 2 + [rule Cnt_d] + [rule Gat_b]}]
    set index [lsearch -exact $cell(columns) $column]
    set low -1000000
    set high 1000000
    if {$index > 0} {
        set left [lindex $cell(columns) [expr {$index - 1}]]
        set low [expr {max([poly_right $left n], [poly_right $left p]) + $reach}]
    }
    if {$index < [llength $cell(columns)] - 1} {
        set right [lindex $cell(columns) [expr {$index + 1}]]
        set high [expr {min([poly_left $right n], [poly_left $right p]) - $reach}]
    }
    return [list $low $high]
}

# Poly contact for net on a column, as near x as the neighbouring poly
# allows.  When it has to move, Metal1 on the contact track runs on to x
# so that wiring can still meet it there.
proc ::ogsp::draw::pad {net column x} {
    lassign [pad_limits $column] low high
    if {$low > $high} {
        error "no room for a gate contact on $column"
    }
    set at [expr {min(max($x, $low), $high)}]
    set y [frame_value pad_y]
    set half [expr {[rule Cnt_a] / 2}]
    set poly_half [expr {$half + [rule Cnt_d]}]
    set centre [column_x $column]
    shape poly [expr {min($centre, $at - $poly_half)}] [expr {$y - $poly_half}] \
        [expr {max($centre, $at + $poly_half)}] [expr {$y + $poly_half}]
    shape pc [expr {$at - $half}] [expr {$y - $half}] [expr {$at + $half}] [expr {$y + $half}]
    set metal_half [track_half [frame_value pad_track]]
    metal $net [expr {min($at, $x) - $half}] [expr {$y - $metal_half}] \
        [expr {max($at, $x) + $half}] [expr {$y + $metal_half}]
    return $at
}

# Poly link between neighbouring columns of one net
proc ::ogsp::draw::bridge {left right} {
    set y [frame_value pad_y]
    set poly_half [expr {[rule Cnt_a] / 2 + [rule Cnt_d]}]
    shape poly [column_x $left] [expr {$y - $poly_half}] [column_x $right] [expr {$y + $poly_half}]
}

# Poly contact half way along the link of two fingers of one gate
proc ::ogsp::draw::bridge_pad {net left right} {
    variable cell
    if {[lsearch -exact $cell(columns) $right] != [lsearch -exact $cell(columns) $left] + 1} {
        error "$left and $right are not neighbouring columns"
    }
    bridge $left $right
    set at [down [expr {([column_x $left] + [column_x $right]) / 2}]]
    set y [frame_value pad_y]
    set half [expr {[rule Cnt_a] / 2}]
    set poly_half [expr {$half + [rule Cnt_d]}]
    shape poly [expr {$at - $poly_half}] [expr {$y - $poly_half}] [expr {$at + $poly_half}] \
        [expr {$y + $poly_half}]
    shape pc [expr {$at - $half}] [expr {$y - $half}] [expr {$at + $half}] [expr {$y + $half}]
    set metal_half [track_half [frame_value pad_track]]
    metal $net [expr {$at - $half}] [expr {$y - $metal_half}] [expr {$at + $half}] \
        [expr {$y + $metal_half}]
    return $at
}

#----------------------------------------------------------------
# Wiring: Metal1 on the horizontal tracks
#----------------------------------------------------------------

# Along a track between two centre points
proc ::ogsp::draw::wire {net track x1 x2} {
    set y [track_y $track]
    set half [track_half $track]
    set end [expr {[rule M1_a] / 2}]
    metal $net [expr {min($x1, $x2) - $end}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $end}] [expr {$y + $half}]
}

# Across tracks at x
proc ::ogsp::draw::jog {net x track1 track2} {
    set half [expr {[rule M1_a] / 2}]
    set y1 [track_y $track1]
    set y2 [track_y $track2]
    metal $net [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] \
        [expr {max($y1, $y2) + $half}]
}

# Contact column of net in a strip row, run to a track
proc ::ogsp::draw::riser {net strip row track} {
    variable cell
    set x [contact_x $strip $row $net]
    if {![is_contacted $net]} {
        error "$net in strip $strip is a stack node"
    }
    lappend cell(risers) [list $strip $row $net $x [track_y $track]]
}

#----------------------------------------------------------------
# Metal2 straps
#----------------------------------------------------------------
# A strap joins the parts of a net that Metal1 cannot join in one row.
# Each end is a Via1 on a Metal1 landing that encloses the cut by V1.c
# across the landing and by V1.c1 along it.

proc ::ogsp::draw::via {net x y {along x}} {
    set cut [expr {[rule V1_a] / 2}]
    set long [expr {$cut + [rule V1_c1]}]
    set short [expr {$cut + [rule V1_c]}]
    if {$along eq "x"} {
        metal $net [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    } else {
        metal $net [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    }
    set edge [expr {$cut + [rule Mn_c]}]
    shape via1 [expr {$x - $edge}] [expr {$y - $edge}] [expr {$x + $edge}] [expr {$y + $edge}]
}

# Via on the contact column of net in a strip row, the column run to y.
# A short column may hold a single contact, so the landing alone is made
# long enough for M1.d, reaching from the via toward the row.
proc ::ogsp::draw::drop {net strip row y} {
    variable cell
    set x [contact_x $strip $row $net]
    if {![is_contacted $net]} {
        error "$net in strip $strip is a stack node"
    }
    lappend cell(risers) [list $strip $row $net $x $y]
    via $net $x $y y
    set short [expr {[rule V1_a] / 2 + [rule V1_c]}]
    set long [expr {[rule V1_a] / 2 + [rule V1_c1]}]
    set length [up [expr {[dict get [load_rules] M1_d] * 1e6 / (2 * $short)}]]
    if {$row eq "n"} {
        metal $net [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] \
            [expr {$y - $long + $length}]
    } else {
        metal $net [expr {$x - $short}] [expr {$y + $long - $length}] [expr {$x + $short}] \
            [expr {$y + $long}]
    }
    return $x
}

# Via on a gate contact at x, the landing long enough for M1.d along the
# contact track
proc ::ogsp::draw::pad_via {net x} {
    set y [frame_value pad_y]
    via $net $x $y x
    set short [expr {[rule V1_a] / 2 + [rule V1_c]}]
    set half [up [expr {[dict get [load_rules] M1_d] * 1e6 / (4 * $short)}]]
    metal $net [expr {$x - $half}] [expr {$y - $short}] [expr {$x + $half}] [expr {$y + $short}]
}

# Strap height clear of the rails, low over the NMOS contacts or high
# under the tops of the PMOS contacts
proc ::ogsp::draw::strap_y {side} {
    variable cell
    set rail [expr {[nm [dict get $cell(template) rail_width]] / 2}]
    set clear [expr {$rail + [rule M1_b] + [rule V1_a] / 2 + [rule V1_c1]}]
    if {$side eq "low"} {
        return [up $clear]
    }
    return [down [expr {[frame_value height] - $clear}]]
}

# Metal2 along y between two via centres
proc ::ogsp::draw::strap {net y x1 x2} {
    set half [expr {[rule Mn_a] / 2}]
    set end [expr {[rule V1_a] / 2 + [rule V1_c1]}]
    shape metal2 [expr {min($x1, $x2) - $end}] [expr {$y - $half}] [expr {max($x1, $x2) + $end}] \
        [expr {$y + $half}]
}

#----------------------------------------------------------------
# Pins
#----------------------------------------------------------------

# Along a track from x1 to x2 (centre points).  The wire is tall enough
# for a Via1 whose end caps lie along the track, and is kept whole so
# that it holds as many routing track points as it spans.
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

# On the contact column of net in a strip.  The column is widened to a
# routing track x at each of the given tracks that has room for it.
proc ::ogsp::draw::strip_pin {net strip row tracks} {
    variable cell
    set heights [lmap track $tracks {track_y $track}]
    lappend cell(strip_pins) [list $net [contact_x $strip $row $net] $heights]
}

#----------------------------------------------------------------
# Contact columns
#----------------------------------------------------------------
# Contacts fill the diffusion except where Metal1 of another net comes
# within M1.b of the column, on the side away from where the column
# connects.  Supply columns connect to their rail.

# Free height around y for a column from x1 to x2
proc ::ogsp::draw::free_span {net x1 x2 y} {
    variable cell
    set space [rule M1_b]
    set low -1000000
    set high 1000000
    foreach item $cell(metal) {
        lassign $item other bx1 by1 bx2 by2
        if {$other eq $net || $bx2 <= $x1 - $space || $bx1 >= $x2 + $space} {
            continue
        }
        set keep_low [expr {$by1 - $space}]
        set keep_high [expr {$by2 + $space}]
        if {$y > $keep_low && $y < $keep_high} {
            error "$net at x [um $x1] runs into $other at y [um $y]"
        }
        if {$keep_high <= $y} {
            set low [expr {max($low, $keep_high)}]
        } else {
            set high [expr {min($high, $keep_low)}]
        }
    }
    return [list $low $high]
}

# Keeps contact columns of every net out of a box, which is never painted
proc ::ogsp::draw::keep_clear {x1 y1 x2 y2} {
    variable cell
    lappend cell(metal) [list "" $x1 $y1 $x2 $y2]
}

proc ::ogsp::draw::contact_column {strip row net x target} {
    variable cell
    set contact [rule Cnt_a]
    set pitch [expr {$contact + [rule Cnt_b]}]
    set cap [rule M1_c1]
    foreach place $cell(strip,$strip,$row,places) {
        if {[lindex $place 0] eq $net} {
            set width [lindex $place 2]
        }
    }
    lassign [row_span $row $width] y1 y2
    set x1 [expr {$x - $contact / 2}]
    set x2 [expr {$x1 + $contact}]
    lassign [free_span $net $x1 $x2 $target] low high
    set bottom [expr {max($y1 + [rule Cnt_c], $low + $cap)}]
    set top [expr {min($y2 - [rule Cnt_c], $high - $cap)}]
    if {$top - $bottom < $contact} {
        error "no room for a contact on $net in strip $strip row $row"
    }

    set count [expr {($top - $bottom - $contact) / $pitch + 1}]
    set span [expr {$count * $pitch - [rule Cnt_b]}]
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
    set wired {}
    foreach riser $cell(risers) {
        lassign $riser strip row net x target
        contact_column $strip $row $net $x $target
        lappend wired [list $strip $row $net]
    }

    # Supplies
    set height [frame_value height]
    foreach strip $cell(strips) {
        foreach row {n p} rail [list VSS VDD] target [list 0 $height] {
            foreach place $cell(strip,$strip,$row,places) {
                lassign $place net left
                if {$net eq $rail} {
                    contact_column $strip $row $net [expr {$left + [rule Cnt_a] / 2}] $target
                } elseif {[is_contacted $net] && [list $strip $row $net] ni $wired} {
                    error "$net in strip $strip row $row has no riser"
                }
            }
        }
    }
}

#----------------------------------------------------------------
# Pins: room beside a contact column
#----------------------------------------------------------------
# Nearest Metal1 edges of other nets either side of a column over a
# height range, less M1.b.  Empty when another net crosses the column.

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

#----------------------------------------------------------------
# Alignment: cell width and shift
#----------------------------------------------------------------
# Routing tracks lie on the site grid from the cell origin, so the whole
# drawing is shifted until every pin holds a track point.  A site is
# added when no shift works.

proc ::ogsp::draw::extents {} {
    variable cell
    set margins [dict create \
        ndiff   [diffusion_margin] \
        pdiff   [diffusion_margin] \
        poly    [expr {[rule Gat_b] / 2}] \
        metal1  [expr {[rule M1_b] / 2}] \
        metal2  [expr {[rule Mn_b] / 2}]]
    set low 1000000
    set high -1000000
    foreach item $cell(shapes) {
        lassign $item layer x1 y1 x2 y2
        if {[dict exists $margins $layer]} {
            set margin [dict get $margins $layer]
            set low [expr {min($low, $x1 - $margin)}]
            set high [expr {max($high, $x2 + $margin)}]
        }
    }
    return [list $low $high]
}

# Diffusion keeps its own pSD bloat inside the implant overhang
proc ::ogsp::draw::diffusion_margin {} {
    variable cell
    set overhang [nm [lindex [dict get $cell(template) tie_vss_psd] 0]]
    return [expr {max([up [expr {[rule Act_b] / 2}]], [rule pSD_c] - $overhang)}]
}

proc ::ogsp::draw::track_count {low high reach site} {
    set count 0
    for {set x [up [expr {$low + $reach}] $site]} {$x + $reach <= $high} {incr x $site} {
        incr count
    }
    return $count
}

# Track points per pin at one shift.  A strip pin takes the track x
# nearest its column, on every candidate track where that x fits.
proc ::ogsp::draw::pin_points {width shift} {
    variable cell
    set site [nm [dict get $cell(template) site_width]]
    set edge [expr {[rule M1_b] / 2}]
    set via [expr {[rule V1_a] / 2 + [rule V1_c]}]
    set counts {}
    set placed {}
    foreach item $cell(pins) {
        lassign $item net x1 y1 x2 y2 reach
        lappend counts [track_count [expr {$x1 + $shift}] [expr {$x2 + $shift}] $reach $site]
    }
    foreach item $cell(strip_pins) {
        lassign $item net x choices
        set centre [expr {$x + $shift}]
        set best ""
        foreach choice $choices {
            lassign $choice y1 y2 left right
            set low [expr {max($left + $shift, $edge)}]
            set high [expr {min($right + $shift, $width - $edge)}]
            for {set track [up [expr {$low + $via}] $site]} {$track + $via <= $high} \
                    {incr track $site} {
                if {$best eq "" || abs($track - $centre) < abs($best - $centre)} {
                    set best $track
                }
            }
        }
        set spans {}
        foreach choice $choices {
            lassign $choice y1 y2 left right
            if {$best ne "" && $best - $via >= max($left + $shift, $edge) \
                    && $best + $via <= min($right + $shift, $width - $edge)} {
                lappend spans [list $y1 $y2]
            }
        }
        lappend counts [llength $spans]
        lappend placed [list $best $spans]
    }
    return [list $counts $placed]
}

proc ::ogsp::draw::better {score other} {
    foreach a $score b $other {
        if {$a != $b} {
            return [expr {$a > $b}]
        }
    }
    return 0
}

# Best shift: most track points on the worst pin, then in total, then
# the most even margins
proc ::ogsp::draw::align {} {
    variable cell
    set site [nm [dict get $cell(template) site_width]]
    lassign [extents] low high
    set width [up [expr {$high - $low}] $site]
    for {set extra 0} {$extra < 3} {incr extra} {
        set best ""
        for {set shift [expr {-$low}]} {$shift + $high <= $width} {incr shift 5} {
            lassign [pin_points $width $shift] counts placed
            set fewest [tcl::mathfunc::min {*}$counts]
            if {$fewest == 0} {
                continue
            }
            set total [tcl::mathop::+ {*}$counts]
            set balance [expr {abs(($shift + $low) - ($width - $shift - $high))}]
            set score [list $fewest $total [expr {-$balance}]]
            if {$best eq "" || [better $score [lindex $best 0]]} {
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

#----------------------------------------------------------------
# Frame: rails, ties, well and implant
#----------------------------------------------------------------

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

    # Tie contacts in every site middle
    for {set x [expr {$site / 2}]} {$x < $width} {incr x $site} {
        set x1 [expr {$x - $contact / 2}]
        shape psc $x1 [expr {-$contact / 2}] [expr {$x1 + $contact}] [expr {$contact / 2}]
        shape nsc $x1 [expr {$height - $contact / 2}] [expr {$x1 + $contact}] \
            [expr {$height + $contact / 2}]
    }

    metal VSS 0 [expr {-$rail}] $width $rail
    metal VDD 0 [expr {$height - $rail}] $width [expr {$height + $rail}]
}

# Magic derives pSD from the diffusion alone.  The full-width stripes of
# the row template are added as mask hints, which Magic merges into pSD
# on GDS output.
proc ::ogsp::draw::implant_hints {width} {
    variable cell
    set template $cell(template)
    lassign [dict get $template tie_vss_psd] overhang y1 y2
    lassign [dict get $template pmos_psd] p1 p2
    set x1 [um [expr {-[nm $overhang]}]]
    set x2 [um [expr {$width + [nm $overhang]}]]
    return [list $x1 $y1 $x2 $y2 $x1 $p1 $x2 $p2]
}

#----------------------------------------------------------------
# Painting
#----------------------------------------------------------------

proc ::ogsp::draw::paint_box {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc ::ogsp::draw::paint_all {shift} {
    variable cell
    # Contacts last, over the diffusion, poly and metal they sit on
    foreach group {{nwell} {ndiff pdiff psd nsd} {poly} {metal1 metal2} {ndc pdc pc psc nsc via1}} {
        foreach item $cell(shapes) {
            lassign $item layer x1 y1 x2 y2
            if {$layer in $group} {
                paint_box $layer [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2
            }
        }
    }
}

#----------------------------------------------------------------
# Ports
#----------------------------------------------------------------

proc ::ogsp::draw::make_ports {width areas} {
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

#----------------------------------------------------------------
# Finish: contacts, pins, frame, paint and ports
#----------------------------------------------------------------

proc ::ogsp::draw::finish {} {
    variable cell
    draw_contacts

    # Strip pin candidates
    set via_long [expr {[rule V1_a] / 2 + [rule V1_c1]}]
    set via_short [expr {[rule V1_a] / 2 + [rule V1_c]}]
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

    # Pin areas, in cell coordinates for the labels
    set areas {}
    foreach item $cell(pins) {
        lassign $item net x1 y1 x2 y2
        dict set areas $net [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
    }
    set half [expr {[rule M1_a] / 2}]
    foreach item $cell(strip_pins) choice $placed {
        lassign $item net x
        lassign $choice track spans
        set x1 [expr {min($x - $half, $track - $shift - $via_short)}]
        set x2 [expr {max($x + $half, $track - $shift + $via_short)}]
        foreach span $spans {
            lassign $span y1 y2
            metal $net $x1 $y1 $x2 $y2
            dict set areas $net [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
        }
    }

    # Frame in cell coordinates, body shifted
    set body $cell(shapes)
    set cell(shapes) {}
    draw_frame $width
    set frame_shapes $cell(shapes)

    if {$cell(name) ni [cellname list allcells]} {
        cellname create $cell(name)
    }
    load $cell(name)
    box values -100um -100um 100um 100um
    erase
    erase labels
    set cell(shapes) $frame_shapes
    paint_all 0
    set cell(shapes) $body
    paint_all $shift

    property FIXED_BBOX "0 0 [um $width] [um [frame_value height]]"
    property MASKHINTS_PSD [implant_hints $width]
    property LEFclass CORE
    property LEFsite [dict get $cell(template) site_name]
    property LEFsymmetry "X Y"

    make_ports $width $areas
    box values 0 0 0 0
    return [dict create width [um $width] shift [um $shift]]
}
