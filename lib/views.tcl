# ------------------------------------------------------------------------------
# views.tcl : library views of every cell
# ------------------------------------------------------------------------------

namespace eval ::ogsp {
    variable corners {
        typ_1p20V_25C   {name typ_1p20V_25C   process tt section mos_tt vdd 1.20 temp 25}
        slow_1p08V_125C {name slow_1p08V_125C process ss section mos_ss vdd 1.08 temp 125}
    }
    variable typical typ_1p20V_25C
}

proc ::ogsp::build_path {args} {
    variable root
    return [file join $root build {*}$args]
}

proc ::ogsp::no_options {command words} {
    if {[llength $words]} {
        fail "'$command' takes no options, not '[join $words]'"
    }
}

# ---- layout views --------------------------------------------------------------

proc ::ogsp::library_sizes {info} {
    set sizing [dict get $info sizing]
    return [sized_devices $info [dict get $sizing wn] [dict get $sizing wp] [dict get $sizing l]]
}

# Copies a drawn cell's GDS and LEF where the sign-off configuration reads them
proc ::ogsp::install_layout {cell folder} {
    file mkdir [build_path gds] [build_path views lef]
    file copy -force [file join $folder $cell.gds] [build_path gds $cell.gds]
    write_file [build_path views lef $cell.lef] \
        "# $cell.lef : abstract written by ogsparse views layout\n[read_file [file join $folder $cell.lef]]"
}

# Builds every cell at its library sizing and copies GDS and LEF where the
# sign-off configuration reads them
proc ::ogsp::views_layout {words} {
    variable library
    no_options "views layout" $words
    kit_root
    set built {}
    foreach cell $library {
        set folder [cell_build $cell [library_sizes [cell_info $cell]]]
        install_layout $cell $folder
        lassign [lef_size [file join $folder $cell.lef]] width height
        say [format "%-12s %5.2f x %4.2f um  %s" $cell $width $height $folder]
        dict set built $cell [dict create folder $folder width $width height $height]
    }
    return $built
}

# ---- characterisation ------------------------------------------------------------

proc ::ogsp::signoff_extract {configuration cells} {
    variable root
    require_tools signoff
    set here [pwd]
    cd $root
    set status [catch {exec signoff extract $configuration {*}$cells 2>@1} output]
    cd $here
    if {$status} {
        fail "signoff extract $configuration failed: [lindex [split [string trim $output] \n] end]"
    }
    set netlists {}
    foreach cell $cells {
        set netlist [build_path extracted $cell.spice]
        if {![file readable $netlist]} {
            fail "signoff extract wrote no $netlist"
        }
        dict set netlists $cell $netlist
    }
    return $netlists
}

# Slew and load indices of a library cell: the kit's, with the loads scaled
# by the cell's drive as the kit scales them for its drive-2 cells
proc ::ogsp::cell_grid {info} {
    set drive [expr {[dict exists $info drive] ? [dict get $info drive] : 1}]
    set loads [lmap load $::ogsp::char::loads {
        expr {$load == [lindex $::ogsp::char::loads 0] ? $load : $load * $drive}
    }]
    return [list $::ogsp::char::slews $loads]
}

proc ::ogsp::views_all {words} {
    variable library
    variable corners
    variable typical
    no_options "views all" $words
    require_tools {magic netgen ngspice klayout signoff}
    set started [clock milliseconds]

    set built [views_layout {}]
    set netlists [signoff_extract signoff/ogsparse.toml $library]
    set kitCells [kitref_cells]
    set kitNetlists [signoff_extract signoff/kitref.toml [concat $kitCells $::ogsp::driver::cell]]
    set workers [cores]
    ::ogsp::spice::preflight [build_path char preflight]

    # driver edges of each corner, from the kit buffer's extracted netlist
    set driven {}
    foreach {name corner} $corners {
        set edges [::ogsp::driver::record [dict get $kitNetlists $::ogsp::driver::cell] $corner \
            [build_path char driver $name]]
        dict set corner edges $edges
        dict set driven $name $corner
        lassign [dict get $edges slews] riseSlew fallSlew
        say [format "driver       %s edges of %s into %g fF: rising %.1f ps and falling %.1f ps from 20 to 80%%, %.3f and %.3f times that long" \
            $name $::ogsp::driver::cell [expr {$::ogsp::driver::load * 1000}] [expr {$riseSlew * 1000}] \
            [expr {$fallSlew * 1000}] [lindex [dict get $edges rise] end] [lindex [dict get $edges fall] end]]
    }

    set cells {}
    foreach cell $library {
        set info [cell_info $cell]
        set width [dict get $built $cell width]
        set height [dict get $built $cell height]
        dict set info area [format %.4f [expr {$width * $height}]]
        dict set info width $width
        dict set info height $height
        dict set info netlist [dict get $netlists $cell]
        lassign [cell_grid $info] slews loads
        dict set info slews $slews
        dict set info loads $loads
        lappend cells $info
    }
    foreach info [kitref_infos $kitCells [dict get $corners $typical]] {
        dict set info netlist [dict get $kitNetlists [dict get $info name]]
        lappend cells $info
    }

    # Library and kit cells share one pool over both corners
    set work [build_path char]
    foreach {name corner} $driven {
        file delete -force [file join $work $name]
    }
    set results [::ogsp::char::libraries $cells [dict values $driven] $work $workers ::ogsp::say]
    # timing groups whose tables take the greatest of several side states
    foreach {name corner} $driven {
        foreach info $cells {
            set cell [dict get $info name]
            set groups 0
            set merged 0
            foreach arc [dict get $results $name cells $cell arcs] {
                set roles [expr {[dict exists $arc conditions] ? 3 : 1}]
                incr groups [expr {2 * $roles}]
                if {[dict exists $arc swept]} {
                    dict for {edge byRole} [dict get $arc swept] {
                        incr merged [dict size $byRole]
                    }
                }
            }
            if {$merged} {
                say [format "side states  %-16s %-16s %d of %d timing tables take the greatest of several states" \
                    $cell $name $merged $groups]
            }
        }
    }

    set kitResults {}
    foreach {name corner} $driven {
        set all [dict get $results $name]
        dict set results $name [dict replace $all order $library]
        dict set kitResults $name [dict replace $all order $kitCells]
        ::ogsp::liberty::write [build_path views lib ogsparse_$name.lib] $corner [dict get $results $name]
        say "liberty      build/views/lib/ogsparse_$name.lib"
        ::ogsp::liberty::write [build_path kitref lib kitref_$name.lib] $corner [dict get $kitResults $name] kitref
        say "liberty      build/kitref/lib/kitref_$name.lib"
    }

    foreach info [lrange $cells 0 [expr {[llength $library] - 1}]] {
        set cell [dict get $info name]
        ::ogsp::verilog::write [build_path views verilog $cell.v] $info [dict get $results $typical]
        write_file [build_path views doc $cell.md] [datasheet $info $results]
        layout_picture $cell
    }

    # ngspice time of the library and of the kit reference
    set busy {library 0.0 kitref 0.0}
    foreach {name corner} $driven {
        foreach job [dict get $results $name jobs] {
            set part [expr {[lindex $job 0 0] in $kitCells ? "kitref" : "library"}]
            dict set busy $part [expr {[dict get $busy $part] + [lindex $job 1]}]
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    say [format "views all    %.1f s wall on %d cores, characterisation %.1f s, %.1f core-minutes of ngspice (library %.1f, kit reference %.1f)" \
        $seconds $workers [dict get $results $typical seconds] \
        [expr {([dict get $busy library] + [dict get $busy kitref]) / 60.0}] \
        [expr {[dict get $busy library] / 60.0}] [expr {[dict get $busy kitref] / 60.0}]]
    return $results
}

proc ::ogsp::layout_picture {cell} {
    variable root
    set picture [build_path views doc $cell.png]
    set lyp [file join [kit_root] libs.tech klayout tech sg13g2.lyp]
    file delete $picture
    if {[catch {exec klayout -zz -r [file join $root lib klayout picture.py] \
            -rd gds=[build_path gds $cell.gds] -rd lyp=$lyp -rd out=$picture 2>@1} message] \
            || ![file exists $picture]} {
        fail "klayout drew no picture of $cell: [lindex [split $message \n] 0]"
    }
}

# ---- install -----------------------------------------------------------------------

proc ::ogsp::views_install {words} {
    variable root
    no_options "views install" $words
    foreach kind {lef lib verilog doc} {
        set source [build_path views $kind]
        if {![file isdirectory $source] || ![llength [glob -nocomplain -directory $source *]]} {
            fail "build/views/$kind is empty; run 'views all' first"
        }
    }
    foreach kind {lef lib verilog doc} {
        set target [file join $root views $kind]
        file mkdir $target
        foreach old [glob -nocomplain -directory $target *] {
            file delete -force $old
        }
        foreach path [lsort [glob -directory [build_path views $kind] *]] {
            file copy -force $path $target
            say "installed    views/$kind/[file tail $path]"
        }
    }
}
