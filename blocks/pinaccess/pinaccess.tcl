# ------------------------------------------------------------------------------
# pinaccess.tcl : netlist and placement of the pin-access array
# ------------------------------------------------------------------------------
# Usage: tclsh blocks/pinaccess/pinaccess.tcl ?-config FILE? ?-cells LIST?
#        ?-lef PATTERN? ?-kitlef FILE? ?-template FILE? ?-out FOLDER?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

proc fail {message} {
    puts stderr "pinaccess: $message"
    exit 1
}

# A folder passes 'file readable', and reading it would end in a stack trace
proc readable {path} {
    return [expr {[file isfile $path] && [file readable $path]}]
}

# LEF and template lengths are plain decimals above zero. 'string is double'
# alone would let NaN, Inf and 1e400 through to the arithmetic.
proc length {text} {
    return [expr {[regexp {^((0|[1-9]\d*)(\.\d*)?|\.\d+)$} $text] && $text > 0 && $text < 1e6}]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---- options -----------------------------------------------------------------

set options [dict create -config [file join $root signoff ogsparse.toml] -cells "" \
    -lef "" -kitlef "" -template [file join $root tech template.tcl.out] -out $here]
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        fail "unknown option $name (known: [join [dict keys $options] {, }])"
    }
    dict set options $name $value
}

set templatePath [dict get $options -template]
if {![readable $templatePath]} {
    fail "cannot read the row template $templatePath"
}
if {[catch {source $templatePath} message]} {
    fail "$templatePath: $message"
}
if {![info exists template] || [catch {dict size $template}]} {
    fail "$templatePath sets no template dictionary"
}
foreach key {site_name site_width row_height track_x_pitch track_y_pitch double_site_name
        double_row_height} {
    if {![dict exists $template $key]} {
        fail "$templatePath has no $key"
    }
}
foreach key {site_width row_height track_x_pitch track_y_pitch double_row_height} {
    if {![length [dict get $template $key]]} {
        fail "$templatePath: $key '[dict get $template $key]' is not a length above zero"
    }
}

# Lengths are kept in whole nanometres, so grid checks are exact
proc nanometres {microns} {
    return [expr {round($microns * 1000.0)}]
}

proc microns {nanometres} {
    return [format %.2f [expr {$nanometres / 1000.0}]]
}

set siteWidth [nanometres [dict get $template site_width]]
set rowHeight [nanometres [dict get $template row_height]]
set doubleHeight [nanometres [dict get $template double_row_height]]
set trackX [nanometres [dict get $template track_x_pitch]]
set trackY [nanometres [dict get $template track_y_pitch]]

# ---- cell list ---------------------------------------------------------------

# The [library] table of the sign-off configuration, as its lines
proc library_table {path} {
    if {![readable $path]} {
        fail "cannot read $path"
    }
    set inside 0
    set body {}
    foreach line [split [read_text $path] \n] {
        set trimmed [string trim $line]
        if {[string match {\[*} $trimmed]} {
            set inside [expr {$trimmed eq {[library]}}]
            continue
        }
        if {$inside} {
            lappend body [lindex [split $line #] 0]
        }
    }
    return [join $body \n]
}

proc toml_strings {table key path} {
    if {![regexp "(?:^|\\n)\\s*$key\\s*=\\s*\\\[(\[^\\\]\]*)\\\]" $table -> body]} {
        fail "$path has no $key array in its \[library\] table"
    }
    set values {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp {^"([^"]*)"$} $item -> value]} {
            fail "$path: '$item' in the $key array is not a string"
        }
        lappend values $value
    }
    return $values
}

set configPath [dict get $options -config]
set table [library_table $configPath]
if {[dict get $options -cells] ne ""} {
    set cells [dict get $options -cells]
} else {
    set cells [toml_strings $table cells $configPath]
}
if {![llength $cells]} {
    fail "no cells to place"
}
foreach cell $cells {
    if {![regexp {^ogsp_\w+$} $cell]} {
        fail "'$cell' is not an ogsp cell name"
    }
    if {[llength [lsearch -all -exact $cells $cell]] > 1} {
        fail "$cell is listed twice"
    }
}

set lefPattern [dict get $options -lef]
if {$lefPattern eq ""} {
    set lefPattern [file join $root [lindex [toml_strings $table lef $configPath] 0]]
}
if {[string first "{cell}" $lefPattern] < 0} {
    fail "the LEF pattern $lefPattern has no {cell}"
}

set kitLef [dict get $options -kitlef]
if {$kitLef eq ""} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set kitLef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
}
if {![readable $kitLef]} {
    fail "cannot read $kitLef"
}

# ---- LEF reading -------------------------------------------------------------

# Size, site and signal pins of one macro. Every statement of the kit's LEF
# and of the library's own is on one line.
proc lef_macro {text name path} {
    global siteWidth
    set pattern "(?w)^\\s*MACRO\\s+$name\\s*\$(.*?)^\\s*END\\s+$name\\s*\$"
    if {![regexp $pattern $text -> body]} {
        fail "$path has no MACRO $name"
    }
    set width ""
    set height ""
    set site ""
    set pin ""
    set pins {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        set keyword [lindex $words 0]
        if {$pin eq ""} {
            switch -- $keyword {
                SIZE {
                    if {[llength $words] != 4 || [lindex $words 2] ne "BY"
                            || ![length [lindex $words 1]] || ![length [lindex $words 3]]} {
                        fail "$path: MACRO $name has a malformed SIZE"
                    }
                    set width [nanometres [lindex $words 1]]
                    set height [nanometres [lindex $words 3]]
                }
                SITE { set site [lindex $words 1] }
                PIN {
                    set pin [lindex $words 1]
                    dict set pins $pin [dict create direction "" use SIGNAL]
                }
            }
            continue
        }
        switch -- $keyword {
            DIRECTION { dict set pins $pin direction [lindex $words 1] }
            USE       { dict set pins $pin use [lindex $words 1] }
            END {
                if {[lindex $words 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }
    if {$width eq ""} {
        fail "$path: MACRO $name has no SIZE"
    }
    if {$width % $siteWidth} {
        fail "$path: MACRO $name is [microns $width] um wide, not a whole number of sites"
    }
    set signals {}
    dict for {pin info} $pins {
        if {[dict get $info use] ne "SIGNAL"} {
            continue
        }
        set direction [dict get $info direction]
        if {$direction ni {INPUT OUTPUT}} {
            fail "$path: pin $pin of $name is '$direction', neither INPUT nor OUTPUT"
        }
        lappend signals $pin [string tolower $direction]
    }
    if {![llength $signals]} {
        fail "$path: MACRO $name has no signal pin"
    }
    return [dict create width [expr {$width / $siteWidth}] height $height site $site pins $signals]
}

# ---- masters -----------------------------------------------------------------

set neighbours {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_and2_1}

set masters {}
set kitText [read_text $kitLef]
foreach name $neighbours {
    set macro [lef_macro $kitText $name $kitLef]
    if {[dict get $macro height] != $rowHeight} {
        fail "$kitLef: $name is not one row high"
    }
    if {[dict get $macro site] ne [dict get $template site_name]} {
        fail "$kitLef: $name is on site '[dict get $macro site]', not [dict get $template site_name]"
    }
    dict set masters $name $macro
}

foreach cell $cells {
    set path [string map [list "{cell}" $cell] $lefPattern]
    if {![readable $path]} {
        fail "$cell has no LEF ($path)"
    }
    set macro [lef_macro [read_text $path] $cell $path]
    set height [dict get $macro height]
    if {$height == $rowHeight} {
        set expected [dict get $template site_name]
    } elseif {$height == $doubleHeight} {
        set expected [dict get $template double_site_name]
    } else {
        fail "$path: $cell is [microns $height] um high, neither one nor two rows"
    }
    if {[dict get $macro site] ne $expected} {
        fail "$path: $cell is [microns $height] um high on site '[dict get $macro site]', not $expected"
    }
    dict set masters $cell $macro
}

# ---- row bands ---------------------------------------------------------------

# Slots of one band. A and B are the two orientations that the band's row
# allows. The cell (C) meets itself and each kit cell on either side in A,
# then in B, then faces itself mirrored on both edges.
set pattern {
    {K1 A} {C A} {C A} {K2 A} {C A} {K3 A} {C A} {K1 A}
    {C B} {C B} {K2 B} {C B} {K3 B} {C B} {K1 B}
    {C A} {C B} {C A}
}
set kitSlots [dict create K1 [lindex $neighbours 0] K2 [lindex $neighbours 1] \
    K3 [lindex $neighbours 2]]

# Orientations of unflipped rows (even index) and flipped rows, and of a
# kit cell stacked on a flipped row above an unflipped one
set unflipped {A N B FN}
set flipped {A FS B S}
set upperOf {N FS FN S}

# Margins in rows and sites. Bands sit two rows apart and clear of the core
# edge, which leaves the routes room to leave every band.
set bottomRows 2
set gapRows 2
set topRows 2
set sideSites 10

# Each placement is {row slot master site orientation} until the rows are final
set placements {}
set bands {}
set row $bottomRows
foreach cell $cells {
    set macro [dict get $masters $cell]
    if {[dict get $macro height] == $rowHeight} {
        set plans [list [list $row $unflipped {}] [list [expr {$row + 1}] $flipped {}]]
    } else {
        # A double-height cell stands on an unflipped row and its kit
        # neighbours are stacked two high, the upper one flipped
        set plans [list [list $row $unflipped [expr {$row + 1}]]]
    }
    foreach plan $plans {
        lassign $plan bandRow orientations upperRow
        set site $sideSites
        set slot 0
        foreach entry $pattern {
            lassign $entry token side
            set orientation [dict get $orientations $side]
            if {$token eq "C"} {
                set master $cell
            } else {
                set master [dict get $kitSlots $token]
            }
            lappend placements [list $bandRow $slot $master $site $orientation]
            if {$token ne "C" && $upperRow ne ""} {
                lappend placements [list $upperRow $slot $master $site [dict get $upperOf $orientation]]
            }
            incr site [dict get $masters $master width]
            incr slot
        }
        lappend bands [list $cell $bandRow [dict values $orientations] [expr {$site - $sideSites}]]
    }
    incr row [expr {2 + $gapRows}]
}
set usedRows [expr {$row - $gapRows}]

# ---- die and core ------------------------------------------------------------

proc common_multiple {first second} {
    set a $first
    set b $second
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return [expr {$first / $a * $second}]
}

# The platform's power ring takes 17.5 um around the core (its CORE_MARGIN).
# The floorplan snaps the core corner to whole sites and rows, and it must
# also fall on the routing grid, so pins on the cells' tracks stay on the
# block's tracks.
set ringMargin 17500
set gridX [common_multiple $trackX $siteWidth]
set gridY [common_multiple $trackY $rowHeight]
set coreX [expr {int(ceil(double($ringMargin) / $gridX)) * $gridX}]
set coreY [expr {int(ceil(double($ringMargin) / $gridY)) * $gridY}]

set portCount 0
foreach placement $placements {
    incr portCount [expr {[llength [dict get $masters [lindex $placement 2] pins]] / 2}]
}

# Rows are added in fours above and below the bands until the die's edge
# holds every port at 1.5 um each. The bands keep their row parity.
set longest 0
foreach band $bands {
    set longest [expr {max($longest, [lindex $band 3])}]
}
set coreSites [expr {$longest + 2 * $sideSites}]
set coreWidth [expr {$coreSites * $siteWidth}]
set dieWidth [expr {$coreWidth + 2 * $coreX}]
set portPitch 1500
set extraRows 0
while {1} {
    set coreRows [expr {$usedRows + $topRows + $extraRows}]
    set dieHeight [expr {$coreRows * $rowHeight + 2 * $coreY}]
    if {2 * ($dieWidth + $dieHeight) >= $portCount * $portPitch} {
        break
    }
    incr extraRows 4
}
set shift [expr {$extraRows / 2}]
set placements [lmap placement $placements {
    lassign $placement bandRow slot master site orientation
    set bandRow [expr {$bandRow + $shift}]
    list [format r%02d_s%02d $bandRow $slot] $master $bandRow $site $orientation
}]

# ---- netlist -----------------------------------------------------------------

set rule [string repeat - 78]
set ports {}
set declarations {}
set instances {}
foreach placement $placements {
    lassign $placement instance master
    set connections {}
    foreach {pin direction} [dict get $masters $master pins] {
        set port ${instance}_$pin
        lappend ports $port
        lappend declarations [format "    %-6s %s;" $direction $port]
        lappend connections ".$pin\($port\)"
    }
    lappend instances "    $master $instance ([join $connections {, }]);"
}

set verilog {}
lappend verilog "// $rule"
lappend verilog "// pinaccess.v : pin-access array, written by blocks/pinaccess/pinaccess.tcl"
lappend verilog "// $rule"
lappend verilog ""
lappend verilog "module pinaccess ("
set lines {}
foreach port $ports {
    lappend lines "    $port"
}
lappend verilog [join $lines ",\n"]
lappend verilog ");"
lappend verilog {*}$declarations
lappend verilog ""
lappend verilog {*}$instances
lappend verilog ""
lappend verilog "endmodule"

# ---- placement ---------------------------------------------------------------

set place {}
lappend place "# $rule"
lappend place "# pinaccess.place : fixed placement, written by blocks/pinaccess/pinaccess.tcl"
lappend place "# $rule"
lappend place ""
lappend place "# instance, master, row, site, orientation"
foreach placement $placements {
    lappend place [format "%-9s %-15s %3d %4d  %s" {*}$placement]
}

# ---- floorplan ---------------------------------------------------------------

set doubles 0
foreach cell $cells {
    if {[dict get $masters $cell height] == $doubleHeight} {
        incr doubles
    }
}
set floorplan {}
lappend floorplan "# $rule"
lappend floorplan "# pinaccess.mk : die and core, written by blocks/pinaccess/pinaccess.tcl"
lappend floorplan "# $rule"
lappend floorplan ""
lappend floorplan "export DIE_AREA  = 0 0 [microns $dieWidth] [microns $dieHeight]"
lappend floorplan "export CORE_AREA = [microns $coreX] [microns $coreY] [microns [expr {$coreX + $coreWidth}]]\
[microns [expr {$coreY + $coreRows * $rowHeight}]]"
if {$doubles} {
    lappend floorplan "export ADDITIONAL_SITES = [dict get $template double_site_name]"
}

# ---- output ------------------------------------------------------------------

set out [dict get $options -out]
file mkdir $out
foreach {name lines} [list pinaccess.v $verilog pinaccess.place $place pinaccess.mk $floorplan] {
    set path [file join $out $name]
    set temporary $path.[pid]
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}

foreach band $bands {
    lassign $band cell bandRow orientations sites
    puts [format "%-12s row %2d  %-5s %3d sites" $cell [expr {$bandRow + $shift}] [join $orientations /] $sites]
}
puts "[llength $placements] instances, $portCount ports, die [microns $dieWidth] x [microns $dieHeight] um"
