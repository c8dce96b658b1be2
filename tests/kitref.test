# ------------------------------------------------------------------------------
# kitref.test : extraction setting and kit reference cells
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testRoot lib ogsparse.tcl]

set typical {name typ_1p20V_25C process tt section mos_tt vdd 1.20 temp 25}

proc setting_error {text} {
    set path [makeFile $text parasitics.toml]
    set status [catch {::ogsp::parasitics $path} message]
    removeFile parasitics.toml
    return [list $status $message]
}

proc cells_error {text} {
    set path [makeFile $text kitref.toml]
    set status [catch {::ogsp::kitref_cells $path} message]
    removeFile kitref.toml
    return [list $status $message]
}

# ---- extraction setting ----------------------------------------------------------

test setting-read "the committed setting is one of the two kinds" -body {
    expr {[::ogsp::parasitics] in {c rc}}
} -result 1

test setting-rc "a setting of rc with a comment is read" -body {
    setting_error "\[library\]\nparasitics = \"rc\"   # wires too\n"
} -result {0 rc}

test setting-other-kind "a kind other than c or rc is refused" -body {
    setting_error "\[library\]\nparasitics = \"rlc\"\n"
} -match glob -result {1 {*parasitics must be "c" or "rc", not "rlc"}}

test setting-garbled "a line that is not the setting is refused" -body {
    setting_error "\[library\]\nparasitics = c\n"
} -match glob -result {1 {*cannot read 'parasitics = c'}}

test setting-twice "a file that sets it twice is refused" -body {
    setting_error "\[library\]\nparasitics = \"c\"\nparasitics = \"rc\"\n"
} -match glob -result {1 {*must set parasitics once, not 2 times}}

test setting-missing "a missing file is refused" -body {
    list [catch {::ogsp::parasitics [file join [temporaryDirectory] absent.toml]} message] $message
} -match glob -result {1 {cannot read the extraction setting *absent.toml}}

test setting-key "a changed setting gives a new run key" -body {
    set project [copy_project]
    set tool [list tclsh [file join $project ogsparse.tcl]]
    set script {
        source [file join [lindex $argv 0] lib ogsparse.tcl]
        set info [::ogsp::cell_info ogsp_pg_1]
        puts [::ogsp::run_key $info [::ogsp::library_sizes $info]]
    }
    set reader [makeFile $script key.tcl]
    lassign [run_command tclsh $reader $project] code first
    set setting [file join $project signoff parasitics.toml]
    set text [tcltest::viewFile $setting]
    if {![regsub {parasitics = "c"} $text {parasitics = "rc"} changed]} {
        regsub {parasitics = "rc"} $text {parasitics = "c"} changed
    }
    set channel [open $setting w]
    puts $channel $changed
    close $channel
    lassign [run_command tclsh $reader $project] code second
    removeFile key.tcl
    file delete -force $project
    list $code [expr {$first ne $second}] [expr {$text ne $changed}]
} -result {0 1 1}

test setting-rc-build "an rc build writes wire resistors into the tool's own netlist" -body {
    set project [copy_project]
    set tool [list tclsh [file join $project ogsparse.tcl]]
    set channel [open [file join $project signoff parasitics.toml] w]
    puts $channel "\[library\]\nparasitics = \"rc\""
    close $channel
    lassign [run_command {*}$tool cell build pg_1] code output
    regexp -line {^folder\s+(\S+)$} $output -> folder
    set netlist [tcltest::viewFile [file join $folder ogsp_pg_1.pex.spice]]
    file delete -force $project
    list $code [expr {[regexp -all -line {^R\S+ } $netlist] > 0}] [expr {[regexp -all -line {^C\S+ } $netlist] > 0}]
} -result {0 1 1}

# ---- sidepath length --------------------------------------------------------------

test length-no-sidepath "-l on a cell without sidepath devices is refused in one line" -body {
    set project [copy_project]
    lassign [run_command tclsh [file join $project ogsparse.tcl] cell build cm2_1 -l 0.2] code output
    set written [file exists [file join $project build]]
    file delete -force $project
    list $code $output $written
} -result {1 {ogsparse: ogsp_cm2_1 has no sidepath devices, so -l must stay at its 0.13 um library length, not 0.2} 0}

# ---- kit reference cells ------------------------------------------------------------

test kitref-cells "the configuration's cells array is read in order" -body {
    set cells [::ogsp::kitref_cells]
    list [lindex $cells 0] [expr {"sg13g2_a21o_2" in $cells}] [lindex $cells end] \
        [llength [lsort -unique $cells]]
} -result {sg13g2_inv_1 1 sg13g2_mux2_1 12}

test kitref-no-array "a configuration without a cells array is refused" -body {
    cells_error "\[library\]\nparasitics = \"c\"\n"
} -match glob -result {1 {*has no cells array}}

test kitref-garbled-name "a name that is no kit cell is refused" -body {
    cells_error "\[library\]\ncells = \[\"sg13g2_inv_1\", \"ogsp_pg_1\"\]\n"
} -match glob -result {1 {*'"ogsp_pg_1"' in the cells array is not a kit cell name}}

test kitref-empty "an empty cells array is refused" -body {
    cells_error "\[library\]\ncells = \[\n\]\n"
} -match glob -result {1 {*lists no cells}}

test kitref-infos "function, pins and grid of kit cells come from the kit's Liberty" -body {
    lassign [::ogsp::kitref_infos {sg13g2_inv_1 sg13g2_a21o_2} $typical] inverter merge
    list [dict get $inverter inputs] [dict get $inverter outputs] [dict get $inverter function] \
        [dict get $inverter select] [dict get $merge inputs] [dict get $merge select] \
        [lindex [dict get $merge loads] end] [dict get $inverter area]
} -result {A Y {Y !(A)} {0.3294 0.0648} {A1 A2 B1} {0.3294 0.1296} 0.6 5.4432}

test kitref-unknown "a cell the kit's Liberty does not hold is refused in one line" -body {
    list [catch {::ogsp::kitref_infos {sg13g2_nokit_1} $typical} message] $message
} -match glob -result {1 {kit reference: *has no cell sg13g2_nokit_1}}

test kitref-grid "the first load interval of a kit cell is split in four at equal ratios" -body {
    lindex [::ogsp::kitref_grid {0.0186 0.0966} {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}] 1
} -result {0.001 0.0022 0.00484 0.01064 0.0234 0.039 0.0648 0.108 0.18 0.3}

# ---- drive of library cells ------------------------------------------------------------

test grid-drive "a drive-2 cell takes the kit's doubled load index" -body {
    list [lindex [::ogsp::cell_grid {name x}] 1] [lindex [::ogsp::cell_grid {name x drive 2}] 1]
} -result {{0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} {0.001 0.0468 0.078 0.1296 0.216 0.36 0.6}}

cleanupTests
