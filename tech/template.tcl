# ------------------------------------------------------------------------------
# template.tcl : row template read from the kit's LEF and layout
# ------------------------------------------------------------------------------
# Usage: tclsh tech/template.tcl ?-kit NAME? ?-lef FILE? ?-techlef FILE? ?-gds FILE?
#        ?-out FILE? ?-tracks FILE?

set here [file dirname [file normalize [info script]]]

proc fail {message} {
    puts stderr "template: $message"
    exit 1
}

# ---- options -----------------------------------------------------------------

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set options [dict create -kit ihp-sg13g2 -lef "" -techlef "" -gds "" \
    -out [file join $here template.tcl.out] -tracks [file join $here make_tracks.tcl]]
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        fail "unknown option $name (known: [join [dict keys $options] {, }])"
    }
    dict set options $name $value
}
set kit [dict get $options -kit]
if {$kit ne "ihp-sg13g2"} {
    fail "kit $kit is not supported; the template is read from ihp-sg13g2"
}
set kitRoot [file join $::env(PDK_ROOT) $kit]
if {![file isdirectory $kitRoot]} {
    fail "kit $kit is not under $::env(PDK_ROOT)"
}
set stdcell [file join $kitRoot libs.ref sg13g2_stdcell]
foreach {key default} [list -lef lef/sg13g2_stdcell.lef -techlef lef/sg13g2_tech.lef \
        -gds gds/sg13g2_stdcell.gds] {
    if {[dict get $options $key] eq ""} {
        dict set options $key [file join $stdcell $default]
    }
    if {![file readable [dict get $options $key]]} {
        fail "cannot read [dict get $options $key]"
    }
}

# ---- LEF reading -------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Returns the lines of one LEF block, "SITE CoreSite" or "MACRO sg13g2_inv_1", as
# word lists. The kit's LEF keeps one statement on a line.
proc lef_block {text kind name path} {
    set pattern "(?w)^\\s*$kind\\s+$name\\s*\$(.*?)^\\s*END\\s+$name\\s*\$"
    if {![regexp $pattern $text -> body]} {
        fail "$path has no $kind $name"
    }
    set statements {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {[^\s;]+} [lindex [split $line #] 0]]
        if {[llength $words]} {
            lappend statements $words
        }
    }
    return $statements
}

proc number {value what path} {
    if {![string is double -strict $value]} {
        fail "$path: $what is '$value', not a number"
    }
    return $value
}

set lefPath [dict get $options -lef]
set lefText [read_text $lefPath]

set siteName CoreSite
set siteWidth ""
set rowHeight ""
foreach statement [lef_block $lefText SITE $siteName $lefPath] {
    if {[lindex $statement 0] eq "SIZE"} {
        if {[llength $statement] != 4 || [lindex $statement 2] ne "BY"} {
            fail "$lefPath: SITE $siteName has a malformed SIZE"
        }
        set siteWidth [number [lindex $statement 1] "site width" $lefPath]
        set rowHeight [number [lindex $statement 3] "site height" $lefPath]
    }
}
if {$siteWidth eq ""} {
    fail "$lefPath: SITE $siteName has no SIZE"
}

# Rails are the Metal1 rectangles of sg13g2_inv_1 that span the cell
set inverter sg13g2_inv_1
set cellWidth ""
set pin ""
set rails {}
foreach statement [lef_block $lefText MACRO $inverter $lefPath] {
    switch -- [lindex $statement 0] {
        SIZE { set cellWidth [number [lindex $statement 1] "cell width" $lefPath] }
        PIN  { set pin [lindex $statement 1] }
        RECT {
            if {$pin in {VDD VSS}} {
                lassign [lrange $statement 1 4] x1 y1 x2 y2
                foreach value [list $x1 $y1 $x2 $y2] {
                    number $value "a $pin rectangle" $lefPath
                }
                if {$x1 <= 0 && $x2 >= $cellWidth} {
                    dict set rails $pin [list $y1 $y2]
                }
            }
        }
    }
}
foreach rail {VDD VSS} {
    if {![dict exists $rails $rail]} {
        fail "$lefPath: $inverter has no $rail rail across the cell"
    }
}
lassign [dict get $rails VSS] vssLow vssHigh
lassign [dict get $rails VDD] vddLow vddHigh
set railWidth [format %.3f [expr {$vssHigh - $vssLow}]]
if {abs(($vddHigh - $vddLow) - $railWidth) > 1e-6 || abs($vssLow + $vssHigh) > 1e-6 \
        || abs(($vddLow + $vddHigh) / 2.0 - $rowHeight) > 1e-6} {
    fail "$lefPath: $inverter rails are not centred on the cell's edges"
}

# Pin tracks: Metal2 runs vertically over the x grid, Metal1 horizontally
set techPath [dict get $options -techlef]
set techText [read_text $techPath]
set tracks {}
foreach layer {Metal1 Metal2} {
    set statements [lef_block $techText LAYER $layer $techPath]
    set direction ""
    set pitch ""
    set offset 0
    foreach statement $statements {
        switch -- [lindex $statement 0] {
            DIRECTION { set direction [lindex $statement 1] }
            PITCH     { set pitch [number [lindex $statement 1] "$layer pitch" $techPath] }
            OFFSET    { set offset [number [lindex $statement 1] "$layer offset" $techPath] }
        }
    }
    if {$pitch eq "" || $direction eq ""} {
        fail "$techPath: LAYER $layer has no PITCH or DIRECTION"
    }
    dict set tracks $direction [list $pitch $offset]
}
if {![dict exists $tracks VERTICAL] || ![dict exists $tracks HORIZONTAL]} {
    fail "$techPath: Metal1 and Metal2 do not run in both directions"
}
lassign [dict get $tracks VERTICAL] trackXPitch trackXOffset
lassign [dict get $tracks HORIZONTAL] trackYPitch trackYOffset

# Routing layers take both grids, as the kit's own LibreLane track table does,
# so every layer from Metal1 to Metal5 must agree with Metal1 and Metal2
set routingLayers {Metal1 Metal2 Metal3 Metal4 Metal5}
foreach layer [lrange $routingLayers 2 end] {
    set direction ""
    set pitch ""
    set offset 0
    foreach statement [lef_block $techText LAYER $layer $techPath] {
        switch -- [lindex $statement 0] {
            DIRECTION { set direction [lindex $statement 1] }
            PITCH     { set pitch [number [lindex $statement 1] "$layer pitch" $techPath] }
            OFFSET    { set offset [number [lindex $statement 1] "$layer offset" $techPath] }
        }
    }
    if {![dict exists $tracks $direction]} {
        fail "$techPath: LAYER $layer has no PITCH or DIRECTION"
    }
    lassign [dict get $tracks $direction] expectPitch expectOffset
    if {$pitch eq "" || $pitch != $expectPitch || $offset != $expectOffset} {
        fail "$techPath: LAYER $layer runs $direction at pitch '$pitch', not $expectPitch as Metal1 and Metal2"
    }
}

# ---- layout reading ------------------------------------------------------------

# Layers in the kit's GDS: NWell 31/0, Activ 1/0, pSD 14/0
set gdsPath [dict get $options -gds]
if {[catch {exec klayout -b -r [file join $here kit_shapes.py] -rd gds=$gdsPath \
        -rd cell=$inverter -rd layers=31/0,1/0,14/0 2>@1} shapes]} {
    fail "klayout could not read $inverter from $gdsPath: [lindex [split $shapes \n] 0]"
}
set boxes {}
foreach line [split $shapes \n] {
    if {[regexp {^(\d+/\d+) (box|polygon) (\S+) (\S+) (\S+) (\S+)$} $line -> layer kind x1 y1 x2 y2]} {
        dict lappend boxes $layer [list $x1 $y1 $x2 $y2]
    }
}
foreach {layer name} {31/0 NWell 1/0 Activ 14/0 pSD} {
    if {![dict exists $boxes $layer]} {
        fail "$gdsPath: $inverter has no $name shapes"
    }
}

set nwell [lindex [dict get $boxes 31/0] 0]
lassign $nwell nwellLeft nwellBottom nwellRight nwellTop
set nwellOverhang [format %.3f [expr {-$nwellLeft}]]

set tieVss ""
set tieVdd ""
foreach box [dict get $boxes 1/0] {
    lassign $box x1 y1 x2 y2
    if {$x1 <= 0 && $x2 >= $cellWidth} {
        if {$y1 < 0} { set tieVss [list $y1 $y2] } else { set tieVdd [list $y1 $y2] }
    }
}
if {$tieVss eq "" || $tieVdd eq ""} {
    fail "$gdsPath: $inverter has no Activ tie stripes under both rails"
}

set tieImplant ""
set pmosImplant ""
foreach box [dict get $boxes 14/0] {
    lassign $box x1 y1 x2 y2
    if {$y1 < 0} {
        set tieImplant [list [format %.3f [expr {-$x1}]] $y1 $y2]
    } else {
        set pmosImplant [list $y1 $y2]
    }
}
if {$tieImplant eq "" || $pmosImplant eq ""} {
    fail "$gdsPath: $inverter has no pSD over its substrate tie and p-devices"
}

# ---- output ------------------------------------------------------------------

set rows [list \
    kit                $kit \
    site_name          $siteName \
    site_width         $siteWidth \
    row_height         $rowHeight \
    rail_layer         Metal1 \
    rail_width         $railWidth \
    pin_layer          Metal1 \
    track_x_pitch      $trackXPitch \
    track_x_offset     $trackXOffset \
    track_y_pitch      $trackYPitch \
    track_y_offset     $trackYOffset \
    nwell_bottom       $nwellBottom \
    nwell_top          $nwellTop \
    nwell_overhang     $nwellOverhang \
    tie_vss            $tieVss \
    tie_vdd            $tieVdd \
    tie_vss_psd        $tieImplant \
    pmos_psd           $pmosImplant \
    double_site_name   DoubleCoreSite \
    double_row_height  [format %.2f [expr {2 * $rowHeight}]]]

set lines {}
lappend lines "# [string repeat - 78]"
lappend lines "# template.tcl.out : row template, written by tech/template.tcl"
lappend lines "# [string repeat - 78]"
lappend lines ""
lappend lines "# tie_vss_psd: side overhang, lower and upper edge of the substrate tie's pSD"
lappend lines "set template {"
foreach {key value} $rows {
    lappend lines [format "    %-18s {%s}" $key $value]
}
lappend lines "}"

set trackLines {}
lappend trackLines "# [string repeat - 78]"
lappend trackLines "# make_tracks.tcl : routing tracks, written by tech/template.tcl"
lappend trackLines "# [string repeat - 78]"
lappend trackLines ""
foreach layer $routingLayers {
    lappend trackLines [format "make_tracks %-6s -x_offset %s -x_pitch %s -y_offset %s -y_pitch %s" \
        $layer $trackXOffset $trackXPitch $trackYOffset $trackYPitch]
}

proc write_lines {path lines} {
    set temporary $path.[pid]
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}

write_lines [dict get $options -tracks] $trackLines
write_lines [dict get $options -out] $lines
