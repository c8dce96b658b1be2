# ------------------------------------------------------------------------------
# adder16.tcl : netlist generator of the three-operand sparse-tree adder
# ------------------------------------------------------------------------------
# Usage: tclsh blocks/adder16/adder16.tcl ?-width N? ?-out FILE?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

proc fail {message} {
    puts stderr "adder16: $message"
    exit 1
}

# ---- roles ---------------------------------------------------------------------

# A cell that is not built yet has a stand-in of kit cells. Naming the library
# cell here replaces the stand-in in every place it is used.
set roles {
    input_latch    dlln_stand_in
    compressor     ogsp_fa_1
    core_latch     sg13g2_dlhq_1
    tie_high       sg13g2_tiehi
    pg             ogsp_pg_1
    half_sum       sg13g2_xor2_1
    merge          ogsp_cm2_1
    carry_merge    ogsp_cm2_2
    csum           csum4_stand_in
    select         ogsp_tgmux2_1
    low_sum        sg13g2_xnor2_1
    output_latch   dlln_stand_in
}

# Pins of each role, in the names of the library cell that fills it
set rolePins {
    input_latch    {D GATE_N Q}
    compressor     {A B CI S_N CO_N}
    core_latch     {D GATE Q}
    tie_high       {L_HI}
    pg             {A_N B_N G_N P_N}
    half_sum       {A B X}
    merge          {G_N P_N GPREV_N PPREV_N GG_N GP_N}
    carry_merge    {G_N P_N GPREV_N PPREV_N GG_N GP_N}
    csum           {G_N P_N H SUM0 SUM1}
    select         {A0 A1 S X}
    low_sum        {A B Y}
    output_latch   {D GATE_N Q}
}

set standIns {dlln_stand_in csum4_stand_in}

# The tree inserts no buffers. At 32 bits a merge node drives at most three
# merges and one group's selects, which ogsp_cm2_2 carries.
set widthLeast 8
set widthMost  32

# ---- options -------------------------------------------------------------------

set width 16
set out ""
if {[llength $argv] % 2} {
    fail "options come in pairs: $argv"
}
foreach {name value} $argv {
    switch -- $name {
        -width { set width $value }
        -out   { set out $value }
        default { fail "unknown option $name (known: -width, -out)" }
    }
}
if {![string is integer -strict $width] || $width % 4 != 0 || $width < $widthLeast \
        || $width > $widthMost} {
    fail "width '$width' must be a multiple of 4 from $widthLeast to $widthMost"
}
set top adder$width
if {$out eq ""} {
    set out [file join $here $top.v]
}

# ---- role table check ----------------------------------------------------------

set kitModels [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]
if {![file readable $kitModels]} {
    fail "cannot read the kit's cell models $kitModels"
}
set channel [open $kitModels r]
set kitCells [regexp -all -inline -line {^module\s+(sg13g2_\w+)} [read $channel]]
close $channel
set kitCells [dict values [dict create {*}$kitCells]]

set seen {}
foreach {role cell} $roles {
    if {$role in $seen} {
        fail "the role table names $role twice"
    }
    lappend seen $role
}
foreach role [dict keys $rolePins] {
    if {![dict exists $roles $role] || [dict get $roles $role] eq ""} {
        fail "the role table gives no cell for role $role"
    }
    set cell [dict get $roles $role]
    if {$cell in $standIns} {
        continue
    }
    if {[string match ogsp_* $cell]} {
        if {![file readable [file join $root views verilog $cell.v]]} {
            fail "role $role names $cell, which has no model in views/verilog"
        }
    } elseif {$cell ni $kitCells} {
        fail "role $role names $cell, which is neither a library cell nor a kit cell"
    }
}
foreach role [dict keys $roles] {
    if {![dict exists $rolePins $role]} {
        fail "the role table names an unknown role $role"
    }
}

# ---- netlist writer ------------------------------------------------------------

set wires {}
set body {}

proc wire {name {range ""}} {
    global wires
    if {![dict exists $wires $name]} {
        dict set wires $name $range
    }
    return $name
}

proc instance {cell name connections} {
    global body
    set ports {}
    foreach {pin net} $connections {
        lappend ports ".$pin\($net\)"
    }
    lappend body "    $cell $name ([join $ports {, }]);"
}

# Places one role. Pins are given in the library cell's names.
set placed {}
proc place {role name connections} {
    global roles placed
    dict incr placed $role
    set cell [dict get $roles $role]
    switch -- $cell {
        dlln_stand_in  { dlln_stand_in $name $connections }
        csum4_stand_in { csum4_stand_in $name $connections }
        default {
            if {$role eq "csum"} {
                set buses {}
                foreach {pin nets} $connections {
                    lappend buses $pin "\{[join [lreverse $nets] {, }]\}"
                }
                set connections $buses
            }
            instance $cell $name $connections
        }
    }
}

# ---- stand-ins -----------------------------------------------------------------

# Negative-level latch: sg13g2_dllrq_1 with its reset held off
proc dlln_stand_in {name connections} {
    instance sg13g2_dllrq_1 $name [list D [dict get $connections D] \
        GATE_N [dict get $connections GATE_N] RESET_B one Q [dict get $connections Q]]
}

# Conditional sums of a 4-bit group, from G_N and P_N of its bits 0 to 2 and
# the half sums of bits 1 to 3. SUM0 assumes no carry into the group and SUM1
# a carry. A group without carry in (SUM1 not used) gets the SUM0 rail only.
proc csum4_stand_in {name connections} {
    dict with connections {}
    lassign $G_N g0 g1 g2
    lassign $P_N p0 p1 p2
    lassign $H h1 h2 h3
    set g2High [wire ${name}_g2]
    set p2High [wire ${name}_p2]
    instance sg13g2_inv_1 ${name}_g2_inv [list A $g2 Y $g2High]
    instance sg13g2_inv_1 ${name}_p2_inv [list A $p2 Y $p2High]

    set rails [list 0 $SUM0 $g0]
    if {[join $SUM1 ""] ne ""} {
        lappend rails 1 $SUM1 $p0
    }
    foreach {rail sums carryIn} $rails {
        lassign $sums sum1 sum2 sum3
        set carry1 [wire ${name}_c${rail}_1]
        set carry2 [wire ${name}_c${rail}_2_n]
        instance sg13g2_o21ai_1 ${name}_c${rail}_1_o21ai [list A1 $p1 A2 $carryIn B1 $g1 Y $carry1]
        instance sg13g2_a21oi_1 ${name}_c${rail}_2_a21oi [list A1 $p2High A2 $carry1 B1 $g2High Y $carry2]
        instance sg13g2_xnor2_1 ${name}_sum${rail}_1 [list A $h1 B $carryIn Y $sum1]
        instance sg13g2_xor2_1  ${name}_sum${rail}_2 [list A $h2 B $carry1 X $sum2]
        instance sg13g2_xnor2_1 ${name}_sum${rail}_3 [list A $h3 B $carry2 Y $sum3]
    }
}

# ---- operand latches and compressor row ------------------------------------------

set msb [expr {$width - 1}]
foreach bus {x_q y_q z_q s_n co_n s_l_n co_l_n g_n p_n h sum0 sum1 sum} {
    wire $bus "\[$msb:0\]"
}
wire one

place tie_high tie_high [list L_HI one]

for {set bit 0} {$bit < $width} {incr bit} {
    foreach operand {X Y Z} {
        set lower [string tolower $operand]
        place input_latch input_latch_${lower}_$bit \
            [list D $operand\[$bit\] GATE_N CLK Q ${lower}_q\[$bit\]]
    }
}

for {set bit 0} {$bit < $width} {incr bit} {
    set carry [expr {$bit < $msb ? "co_n\[$bit\]" : ""}]
    place compressor compressor_$bit [list A x_q\[$bit\] B y_q\[$bit\] CI z_q\[$bit\] \
        S_N s_n\[$bit\] CO_N $carry]
}

# ---- core latches, pg row and half sums -------------------------------------------

for {set bit 0} {$bit < $width} {incr bit} {
    place core_latch core_latch_s_$bit [list D s_n\[$bit\] GATE CLK Q s_l_n\[$bit\]]
    if {$bit < $msb} {
        place core_latch core_latch_co_$bit [list D co_n\[$bit\] GATE CLK Q co_l_n\[$bit\]]
    }
}

# Bit 0 takes no carry from below, so its B_N is held high
proc carry_below {bit} {
    expr {$bit == 0 ? "one" : "co_l_n\[[expr {$bit - 1}]\]"}
}

for {set bit 0} {$bit < $msb} {incr bit} {
    place pg pg_$bit [list A_N s_l_n\[$bit\] B_N [carry_below $bit] G_N g_n\[$bit\] P_N p_n\[$bit\]]
}
for {set bit 0} {$bit < $width} {incr bit} {
    place half_sum half_sum_$bit [list A s_l_n\[$bit\] B [carry_below $bit] X h\[$bit\]]
}

# ---- sparse tree -----------------------------------------------------------------

# Node nets are named by the bits they span. A node whose span starts at bit 0
# has no use for its GP_N, so its PPREV_N is held high.
proc span_nets {high low} {
    if {$high == $low} {
        return [list g_n\[$high\] p_n\[$high\]]
    }
    return [list [wire g_n_${high}_$low] [wire p_n_${high}_$low]]
}

set carryNodes {}
proc merge {role high middle low} {
    lassign [span_nets $high [expr {$middle + 1}]] gHigh pHigh
    lassign [span_nets $middle $low] gLow pLow
    lassign [span_nets $high $low] gOut pOut
    if {$low == 0} {
        set pLow one
        set pOut ""
    }
    place $role merge_${high}_$low [list G_N $gHigh P_N $pHigh GPREV_N $gLow PPREV_N $pLow \
        GG_N $gOut GP_N $pOut]
}

set groups [expr {$width / 4}]
set carried [expr {$groups - 1}]

# Group signals (4k+3:4k) in two levels
for {set group 0} {$group < $carried} {incr group} {
    set base [expr {4 * $group}]
    merge merge [expr {$base + 1}] $base $base
    merge merge [expr {$base + 3}] [expr {$base + 2}] [expr {$base + 2}]
    merge [expr {$group == 0 ? "carry_merge" : "merge"}] [expr {$base + 3}] [expr {$base + 1}] $base
}

# Sklansky prefix over the group signals. A node that reaches bit 0 gives a
# group carry and drives that group's selects, so it is the drive-2 cell.
set reach {}
for {set group 0} {$group < $carried} {incr group} {
    dict set reach $group $group
}
for {set level 0} {(1 << $level) < $carried} {incr level} {
    for {set group 0} {$group < $carried} {incr group} {
        if {!(($group >> $level) & 1)} {
            continue
        }
        set partner [expr {(($group >> $level) << $level) - 1}]
        set low [dict get $reach $partner]
        set role [expr {$low == 0 ? "carry_merge" : "merge"}]
        merge $role [expr {4 * $group + 3}] [expr {4 * $partner + 3}] [expr {4 * $low}]
        dict set reach $group $low
    }
}
for {set group 0} {$group < $carried} {incr group} {
    if {[dict get $reach $group] != 0} {
        fail "internal: group $group has no carry from bit 0"
    }
}

proc group_carry {group} {
    return g_n_[expr {4 * $group - 1}]_0
}

# ---- conditional sums, selects and output latches ---------------------------------

for {set group 0} {$group < $groups} {incr group} {
    set base [expr {4 * $group}]
    set bits [list [expr {$base + 1}] [expr {$base + 2}] [expr {$base + 3}]]
    set sums1 [lmap bit $bits { expr {$group ? "sum1\[$bit\]" : ""} }]
    place csum csum_$group [list \
        G_N  [lmap bit [list $base {*}[lrange $bits 0 1]] { string cat g_n\[$bit\] }] \
        P_N  [lmap bit [list $base {*}[lrange $bits 0 1]] { string cat p_n\[$bit\] }] \
        H    [lmap bit $bits { string cat h\[$bit\] }] \
        SUM0 [lmap bit $bits { string cat sum0\[$bit\] }] \
        SUM1 $sums1]

    if {$group == 0} {
        lappend body "    assign sum\[0\] = h\[0\];"
        foreach bit $bits {
            lappend body "    assign sum\[$bit\] = sum0\[$bit\];"
        }
        continue
    }

    # A carry, active low, selects SUM0 while high
    set carry [group_carry $group]
    place low_sum low_sum_$base [list A h\[$base\] B $carry Y sum\[$base\]]
    foreach bit $bits {
        place select select_$bit [list A0 sum1\[$bit\] A1 sum0\[$bit\] S $carry X sum\[$bit\]]
    }
}

for {set bit 0} {$bit < $width} {incr bit} {
    place output_latch output_latch_$bit [list D sum\[$bit\] GATE_N CLK Q S\[$bit\]]
}

# ---- output ----------------------------------------------------------------------

set counts {}
foreach line $body {
    if {[regexp {^\s+(\S+)\s+\S+\s+\(} $line -> cell]} {
        dict incr counts $cell
    }
}

set lines {}
lappend lines "// [string repeat - 78]"
lappend lines "// $top.v : generated by blocks/adder16/adder16.tcl, do not edit"
lappend lines "// [string repeat - 78]"
lappend lines "//"
lappend lines "// roles:"
foreach {role cell} $roles {
    lappend lines [format "//   %-14s %-16s %4d" $role $cell [dict get $placed $role]]
}
lappend lines "// instances:"
foreach cell [lsort [dict keys $counts]] {
    lappend lines [format "//   %-16s %4d" $cell [dict get $counts $cell]]
}
lappend lines ""
lappend lines "module $top (CLK, X, Y, Z, S);"
lappend lines "    input         CLK;"
lappend lines [format "    input  %-6s X, Y, Z;" "\[$msb:0\]"]
lappend lines [format "    output %-6s S;" "\[$msb:0\]"]
lappend lines ""
foreach name [dict keys $wires] {
    set range [dict get $wires $name]
    lappend lines [string trimright [format "    wire %-7s %s;" $range $name]]
}
lappend lines ""
lappend lines {*}$body
lappend lines ""
lappend lines "endmodule"

set temporary $out.[pid]
set channel [open $temporary w]
puts $channel [join $lines \n]
close $channel
file rename -force $temporary $out
