# ------------------------------------------------------------------------------
# build.tcl : cell build, extraction and LVS in keyed run folders
# ------------------------------------------------------------------------------

package require sha256

# ---- extraction setting ------------------------------------------------------

proc ::ogsp::parasitics_file {} {
    variable root
    return [file join $root signoff parasitics.toml]
}

# The one setting line of the file; anything else in it but comments, blank
# lines and the [library] header stops the read.
proc ::ogsp::parasitics {{path ""}} {
    if {$path eq ""} {
        set path [parasitics_file]
    }
    if {![file readable $path]} {
        fail "cannot read the extraction setting $path"
    }
    set kinds {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line] || $line eq {[library]}} {
            continue
        }
        if {![regexp {^parasitics\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> kind]} {
            fail "$path: cannot read '$line'"
        }
        if {$kind ni {c rc}} {
            fail "$path: parasitics must be \"c\" or \"rc\", not \"$kind\""
        }
        lappend kinds $kind
    }
    if {[llength $kinds] != 1} {
        fail "$path must set parasitics once, not [llength $kinds] times"
    }
    return [lindex $kinds 0]
}

# ---- run folder key ----------------------------------------------------------

# Sizes and every source that shapes the layout go into the key, so an edited
# script or a planted patch always gets a folder of its own.
proc ::ogsp::run_key {info sizes} {
    variable root
    set sources [list [dict get $info cdl] [dict get $info layout] \
        [file join $root tech template.tcl.out] [file join $root ogsparse.tcl] [parasitics_file]]
    lappend sources {*}[lsort [glob -nocomplain -directory [file join $root lib] *.tcl]]
    lappend sources {*}[lsort [glob -nocomplain -directory [file join $root lib magic] *.tcl]]

    # A layout script may draw with another cell's plan, so every script counts
    lappend sources {*}[lsort [glob -nocomplain [file join $root cells * ogsp_*.tcl]]]
    set token [sha2::SHA256Init]
    sha2::SHA256Update $token "[dict get $info name]\n"
    foreach name [lsort [dict keys $sizes]] {
        sha2::SHA256Update $token "$name [dict get $sizes $name]\n"
    }
    foreach path $sources {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        sha2::SHA256Update $token "[file tail $path]\n[read_file $path]\n"
    }
    return [string range [sha2::Hex [sha2::SHA256Final $token]] 0 15]
}

proc ::ogsp::run_folder {cell key} {
    variable root
    return [file join $root build runs $cell $key]
}

# ---- Magic driver --------------------------------------------------------------

# Resistance extraction follows the sign-off's own steps, so that both give
# the same netlist from one layout
proc ::ogsp::extraction_lines {cell kind} {
    if {$kind eq "c"} {
        return [list "ext2spice cthresh 0" "ext2spice -o $cell.pex.spice"]
    }
    return [list \
        "ext2spice cthresh 0" \
        "extresist threshold 0" \
        "extresist tolerance 1e-6" \
        "extresist all" \
        "ext2spice extresist on" \
        "ext2spice -o $cell.pex.spice"]
}

proc ::ogsp::magic_driver {info sizes {kind c}} {
    variable root
    set cell [dict get $info name]
    return [join [list \
        "set root [list $root]" \
        "set cellname [list $cell]" \
        "set sizes [list $sizes]" \
        "source [list [file join $root tech template.tcl.out]]" \
        "source [list [dict get $info layout]]" \
        "" \
        "# ---- views" \
        "load $cell" \
        "select top cell" \
        "property LEFclass CORE" \
        "property LEFsite \[dict get \$template site_name\]" \
        "property LEFsymmetry {X Y}" \
        "save $cell" \
        "gds write $cell.gds" \
        "lef write $cell.lef" \
        "" \
        "# ---- extraction" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -o $cell.lvs.spice" \
        {*}[extraction_lines $cell $kind] \
        "quit -noprompt" \
        ""] \n]
}

proc ::ogsp::run_magic {folder} {
    set magicrc [file join [kit_root] libs.tech magic ihp-sg13g2.magicrc]
    set status [catch {
        exec -ignorestderr magic -dnull -noconsole -rcfile $magicrc driver.tcl \
            >& [file join $folder magic.log] </dev/null
    } message]
    set log [read_file [file join $folder magic.log]]
    set errors [regexp -all -inline -line {^.*(?:Error|error while|can't read|invalid command).*$} $log]
    if {$status || [llength $errors]} {
        set first [lindex [concat $errors [list $message]] 0]
        fail "magic failed in $folder: [string trim $first]"
    }
}

# Draws, extracts and writes the LEF of one sizing in the folder work
proc ::ogsp::draw_cell {info sizes work} {
    set cell [dict get $info name]
    write_file [file join $work driver.tcl] [magic_driver $info $sizes [parasitics]]
    set here [pwd]
    cd $work
    set status [catch {run_magic $work} message options]
    cd $here
    if {$status} {
        return -options $options $message
    }
    set lef [file join $work $cell.lef]
    write_file $lef [metal_only_lef [read_file $lef]]
}

# ---- LVS against the sized schematic -----------------------------------------------

proc ::ogsp::run_netgen {folder cell} {
    set setup [file join [kit_root] libs.tech netgen ihp-sg13g2_setup.tcl]
    set here [pwd]
    cd $folder
    catch {
        exec netgen -batch lvs "$cell.lvs.spice $cell" "$cell.ref.spice $cell" $setup lvs.out \
            >& netgen.log </dev/null
    }
    cd $here
    set report [file join $folder lvs.out]
    if {![file readable $report]} {
        fail "netgen wrote no report in $folder"
    }
    set text [read_file $report]
    if {![regexp {Final result:\s+Circuits match uniquely\.} $text] \
            || [regexp {Property errors were found} $text]} {
        fail "$cell layout does not match its sized CDL (see $report)"
    }
}

# ---- cell build --------------------------------------------------------------------

# Returns the finished run folder of one sizing. A finished folder of the same
# key is reused; a half-written one never is, because it lives under a temporary
# name until every step has passed.
proc ::ogsp::cell_build {cell sizes} {
    set info [cell_info $cell]
    set key [run_key $info $sizes]
    set folder [run_folder $cell $key]
    if {[file exists [file join $folder done]]} {
        return $folder
    }
    require_tools {magic netgen}

    set work [file join [file dirname $folder] .$key.[pid]]
    file delete -force $work
    file mkdir $work
    set cdl [sized_cdl $info $sizes]
    write_file [file join $work $cell.cdl] $cdl

    # The kit's models are subcircuits, so netgen needs X calls where CDL has M
    regsub -all -line {^(M\S+\s)} $cdl {X\1} reference
    write_file [file join $work $cell.ref.spice] $reference

    set status [catch {
        draw_cell $info $sizes $work
        run_netgen $work $cell
    } message options]
    if {$status} {
        return -options $options $message
    }

    set lef [file join $work $cell.lef]
    lassign [lef_size $lef] width height
    write_file [file join $work done] [join [list \
        "cell    $cell" \
        "key     $key" \
        "width   $width" \
        "height  $height" \
        "sizes   [list $sizes]" ""] \n]
    file delete -force $folder
    file rename $work $folder
    return $folder
}

# Magic writes the gate poly of a pin's net into the LEF as well. The kit's
# LEF keeps routing layers only, so the GatPoly groups are dropped. A signal
# pin keeps its Metal1 alone, and its Metal2 straps become obstructions, so
# that every pin is reached on Metal1 as the kit's are.
proc ::ogsp::metal_only_lef {text} {
    set kept {}
    set moved {}
    set group keep
    set pin ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> name]} {
            set pin $name
        } elseif {$pin ne "" && [regexp "^\\s*END\\s+$pin\\s*\$" $line]} {
            set pin ""
        }
        if {[regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} {
            if {$layer eq "GatPoly"} {
                set group drop
            } elseif {$pin ne "" && $pin ni {VDD VSS} && $layer ne "Metal1"} {
                set group move
                lappend moved "      LAYER $layer ;"
            } else {
                set group keep
            }
        } elseif {![regexp {^\s*RECT\s} $line]} {
            set group keep
        }
        switch -- $group {
            keep { lappend kept $line }
            move {
                if {![regexp {^\s*LAYER\s} $line]} {
                    lappend moved "        [string trim $line]"
                }
            }
        }
    }
    if {![llength $moved]} {
        return [join $kept \n]
    }
    set index [lsearch -regexp $kept {^\s*OBS\s*$}]
    if {$index >= 0} {
        set kept [linsert $kept [expr {$index + 1}] {*}$moved]
    } else {
        set index [lsearch -regexp $kept {^END\s+\S+\s*$}]
        if {$index < 0} {
            fail "the LEF has no END of its macro"
        }
        set kept [linsert $kept $index "  OBS" {*}$moved "  END"]
    }
    return [join $kept \n]
}

proc ::ogsp::lef_size {path} {
    if {![file readable $path] || ![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [read_file $path] -> width height]} {
        fail "$path has no SIZE"
    }
    return [list $width $height]
}

proc ::ogsp::cell_build_command {words} {
    if {![llength $words]} {
        fail "cell build needs a cell name"
    }
    set words [lassign $words name]
    set cell [resolve_cell $name]
    set info [cell_info $cell]
    set defaults [dict get $info sizing]
    set options [parse_options $words [dict create \
        -wn [dict get $defaults wn] -wp [dict get $defaults wp] -l [dict get $defaults l]]]
    dict with options {}
    check_sizing ${-wn} ${-wp} ${-l}
    if {![llength [dict get $info sidepath]] && abs(${-l} - [dict get $defaults l]) > 1e-9} {
        fail "$cell has no sidepath devices, so -l must stay at its [format %g [dict get $defaults l]] um library length, not ${-l}"
    }
    set sizes [sized_devices $info ${-wn} ${-wp} ${-l}]
    kit_root
    set folder [cell_build $cell $sizes]
    lassign [lef_size [file join $folder $cell.lef]] width height
    say [format "%-12s %s" cell $cell]
    say [format "%-12s %s" folder $folder]
    say [format "%-12s %.2f x %.2f um, %.4f um2" size $width $height [expr {$width * $height}]]
    return $folder
}
