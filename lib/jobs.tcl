# ------------------------------------------------------------------------------
# jobs.tcl : characterisation tasks and the pool of ngspice sessions
# ------------------------------------------------------------------------------

namespace eval ::ogsp::char {
    variable pool
    array set pool {}
    variable wake 0
}

# ---- tasks -------------------------------------------------------------------

# A task is one set of groups whose measures its done command takes together.
# The pool runs it as one or more jobs of at most jobRuns transients each.
proc ::ogsp::char::job {info corner workdir name title groups done {spawns 0}} {
    set cell [dict get $info name]
    set kind [dict get [lindex $groups 0] kind]
    set runs 0
    foreach group $groups {
        incr runs [llength [dict get $group runs]]
    }
    return [dict create \
        folder [file join $workdir $cell $name] \
        info $info \
        corner $corner \
        label "$cell [dict get $corner name] $title" \
        runs $runs \
        names [measures $kind $info] \
        groups $groups \
        spawns $spawns \
        done $done]
}

# input levels of one candidate
proc ::ogsp::char::levels {info input edge side} {
    set levels {}
    foreach name [dict get $info inputs] {
        if {$name eq $input} {
            dict set levels $name [expr {$edge eq "rise" ? {0 1} : {1 0}}]
        } else {
            set value [dict get $side $name]
            dict set levels $name [list $value $value]
        }
    }
    return $levels
}

# Side states at the middle point, where the picks are made, and at the
# grid's four corner points, where they are checked
proc ::ogsp::char::select_job {info corner workdir arc} {
    set points [list [select_point $info] {*}[corner_points $info]]
    set length [edge_length $corner]
    set input [dict get $arc related_pin]
    set output [dict get $arc pin]
    set groups {}
    foreach outEdge {rise fall} {
        set candidates [dict get $arc candidates $outEdge]
        if {[llength $candidates] < 2} {
            continue
        }
        foreach candidate $candidates {
            set edge [dict get $candidate edge]
            set levels [levels $info $input $edge [dict get $candidate side]]
            set runs [lmap point $points {
                lassign $point slew load
                run $info $slew [list $output $load] $levels 1 $length [stepping $corner]
            }]
            lappend groups [dict create kind arc input $input output $output edge $edge \
                outEdge $outEdge runs $runs]
        }
    }
    return [job $info $corner $workdir select_[arc_name $arc] "side states of [arc_name $arc]" \
        $groups [list ::ogsp::char::select_done $info $corner $workdir $arc] 1]
}

proc ::ogsp::char::select_done {info corner workdir arc job measures} {
    set again [settle_again $info $corner $job $measures]
    if {$again ne ""} {
        return [list $again]
    }
    set groups [dict get $job groups]
    set index 0
    set position 0
    foreach outEdge {rise fall} {
        set candidates [dict get $arc candidates $outEdge]
        if {[llength $candidates] < 2} {
            continue
        }

        # middle delay and corner figures of each side state
        set delays {}
        set corners {}
        foreach candidate $candidates {
            set runs [dict get [lindex $groups $position] runs]
            incr position
            set figures [lmap run $runs {
                set values [lindex $measures $index]
                incr index
                lrange [run_figures $info $corner $arc $outEdge $run $values] 0 1
            }]
            lappend delays [lindex $figures 0 0]
            lappend corners [dict create \
                delay [lmap pair [lrange $figures 1 end] {lindex $pair 0}] \
                transition [lmap pair [lrange $figures 1 end] {lindex $pair 1}]]
        }

        # each group's pick, and the states that beat it at a corner
        set picks [picks $arc $outEdge $delays]
        set extras {}
        dict for {role pick} $picks {
            set mine [lsearch -exact $candidates $pick]
            set others [lsearch -all -inline -exact -not [allowed $arc $outEdge $role] $mine]
            set found [flips [lindex $corners $mine] [lmap other $others {lindex $corners $other}]]
            if {[llength $found]} {
                dict set extras $role [lmap place $found {lindex $candidates [lindex $others $place]}]
            }
        }
        dict set arc picks $outEdge $picks
        dict set arc extras $outEdge $extras
        dict set arc delays $outEdge $delays
    }

    # the middle and corner points of a side state swept later are not run again
    dict set arc measured [measured_runs $groups $measures]
    return [list [arc_job $info $corner $workdir $arc]]
}

proc ::ogsp::char::arc_picks {arc outEdge} {
    if {[dict exists $arc picks $outEdge]} {
        return [dict get $arc picks $outEdge]
    }
    return [picks $arc $outEdge {}]
}

proc ::ogsp::char::arc_extras {arc outEdge} {
    if {[dict exists $arc extras $outEdge]} {
        return [dict get $arc extras $outEdge]
    }
    return {}
}

# full grid of one arc, a group for each side state that a timing group holds
proc ::ogsp::char::arc_job {info corner workdir arc} {
    lassign [grid $info] slews loads
    set length [edge_length $corner]
    set input [dict get $arc related_pin]
    set output [dict get $arc pin]
    set groups {}
    foreach outEdge {rise fall} {
        foreach item [runs_by_candidate [arc_picks $arc $outEdge] [arc_extras $arc $outEdge]] {
            lassign $item candidate roles
            set edge [dict get $candidate edge]
            set levels [levels $info $input $edge [dict get $candidate side]]
            set runs {}
            foreach slew $slews {
                foreach load $loads {
                    lappend runs [run $info $slew [list $output $load] $levels 1 $length [stepping $corner]]
                }
            }
            set group [dict create kind arc input $input output $output edge $edge \
                outEdge $outEdge roles $roles candidate $candidate runs $runs]
            if {[dict exists $arc measured]} {
                dict set group known [known_runs $runs [dict get $arc measured]]
            }
            lappend groups $group
        }
    }
    return [job $info $corner $workdir arc_[arc_name $arc] "arc [arc_name $arc]" $groups \
        [list ::ogsp::char::arc_done $info $corner $workdir $arc]]
}

# pin capacitance over every side state
proc ::ogsp::char::pin_job {info corner workdir input} {
    variable pinSlew
    variable pinLoad
    set length [edge_length $corner]
    set others [lsearch -all -inline -exact -not [dict get $info inputs] $input]
    set loads {}
    foreach output [dict get $info outputs] {
        dict set loads $output $pinLoad
    }
    set groups {}
    foreach edge {rise fall} {
        set runs {}
        foreach side [states $others] {
            lappend runs [run $info $pinSlew $loads [levels $info $input $edge $side] 1 $length [stepping $corner]]
        }
        lappend groups [dict create kind pin input $input outputs [dict get $info outputs] \
            edge $edge runs $runs]
    }
    return [job $info $corner $workdir pin_$input "pin $input" $groups \
        [list ::ogsp::char::pin_done $info $corner $workdir $input]]
}

# leakage of every input state
proc ::ogsp::char::leakage_job {info corner workdir} {
    set runs {}
    foreach state [states [dict get $info inputs]] {
        set levels {}
        dict for {name value} $state {
            dict set levels $name [list $value $value]
        }
        lappend runs [run $info [lindex [grid $info] 0 0] {} $levels]
    }
    set groups [list [dict create kind state runs $runs]]
    return [job $info $corner $workdir leakage "leakage" $groups \
        [list ::ogsp::char::leakage_done $info $corner]]
}

# ---- jobs --------------------------------------------------------------------

# A task's groups cut into jobs of at most jobRuns transients, in run order,
# so that the measures of the jobs joined in turn are the task's
proc ::ogsp::char::split_task {task} {
    variable jobRuns
    set pieces {}
    set current {}
    set count 0
    foreach group [dict get $task groups] {
        set runs [unmeasured $group]
        set group [dict remove $group known]
        while {[llength $runs]} {
            set room [expr {$jobRuns - $count}]
            lappend current [dict replace $group runs [lrange $runs 0 $room-1]]
            set taken [expr {min($room, [llength $runs])}]
            set runs [lrange $runs $room end]
            incr count $taken
            if {$count >= $jobRuns} {
                lappend pieces $current
                set current {}
                set count 0
            }
        }
    }
    if {[llength $current]} {
        lappend pieces $current
    }

    set info [dict get $task info]
    set netlist [dict get $info prepared]
    set size [expr {max(1, [regexp -all -line {^\s*[XxCcRrMm]} $netlist])}]
    set jobs {}
    set part 0
    foreach groups $pieces {
        incr part
        set runs 0
        foreach group $groups {
            incr runs [llength [dict get $group runs]]
        }
        set folder [dict get $task folder]
        if {[llength $pieces] > 1} {
            append folder _$part
        }
        set title "[dict get $task label], part $part of [llength $pieces]"
        lappend jobs [dict create \
            folder $folder \
            deck [deck $info [dict get $task corner] [dict get $info netlistPorts] $title $groups] \
            files [list cell.spice $netlist] \
            runs $runs \
            names [dict get $task names] \
            part $part \
            parts [llength $pieces] \
            cost [expr {$runs * $size}]]
    }
    return $jobs
}

# ---- runs measured before ----------------------------------------------------

# A group may carry known, a list beside its runs that holds the measures of a
# run already measured by an earlier task, or an empty element for a run still
# to be simulated. Its jobs hold only the runs still to be simulated.
proc ::ogsp::char::unmeasured {group} {
    set runs [dict get $group runs]
    if {![dict exists $group known]} {
        return $runs
    }
    set known [dict get $group known]
    if {[llength $known] != [llength $runs]} {
        error "a group holds [llength $runs] runs but [llength $known] known measures"
    }
    set left {}
    foreach run $runs measures $known {
        if {$measures eq ""} {
            lappend left $run
        }
    }
    return $left
}

# The measures of every run of a task in run order, from the known ones and
# those its jobs simulated
proc ::ogsp::char::join_known {task simulated} {
    set measures {}
    set next 0
    foreach group [dict get $task groups] {
        set count [llength [dict get $group runs]]
        set known [expr {[dict exists $group known] ? [dict get $group known] : [lrepeat $count ""]}]
        foreach item $known {
            if {$item ne ""} {
                lappend measures $item
                continue
            }
            if {$next >= [llength $simulated]} {
                error "[dict get $task label]: its jobs measured [llength $simulated] runs, too few for its groups"
            }
            lappend measures [lindex $simulated $next]
            incr next
        }
    }
    if {$next != [llength $simulated]} {
        error "[dict get $task label]: its jobs measured [llength $simulated] runs, but $next were to be simulated"
    }
    return $measures
}

# The measures of runs by the run they were measured on, for a later task to
# take as known
proc ::ogsp::char::measured_runs {groups measures} {
    set measured {}
    set index 0
    foreach group $groups {
        foreach run [dict get $group runs] {
            dict set measured $run [lindex $measures $index]
            incr index
        }
    }
    return $measured
}

# The known list of runs, from measures of earlier runs found by their run
proc ::ogsp::char::known_runs {runs measured} {
    return [lmap run $runs {
        expr {[dict exists $measured $run] ? [dict get $measured $run] : ""}
    }]
}

# Jobs that lead to further tasks go first, then the longest
proc ::ogsp::char::order {jobs} {
    return [lsort -command [list apply {{one two} {
        foreach key {spawns cost} {
            set difference [expr {[dict get $two $key] - [dict get $one $key]}]
            if {$difference != 0} {
                return [expr {$difference > 0 ? 1 : -1}]
            }
        }
        return 0
    }}] $jobs]
}

# ---- pool --------------------------------------------------------------------

# Runs tasks on a pool of single-threaded ngspice sessions. A task's done
# command gets the task and the measures of all its jobs, and returns further
# tasks. A failed job stops new launches and keeps its folder.tmp. The result
# lists each job's label, seconds, runs and folder.
proc ::ogsp::char::pool {tasks workers {progress {}}} {
    variable pool
    if {![string is integer -strict $workers] || $workers < 1} {
        ::ogsp::spice::fail "workers must be a whole number of at least 1, not '$workers'"
    }
    array unset pool
    set queue {}
    set waiting {}
    set serial 0
    set running 0
    set finished 0
    set busy 0.0
    set failures {}
    set timing {}

    set fresh $tasks
    while 1 {

        # A task with no transients goes straight to its done command
        while {[llength $fresh]} {
            set tasks $fresh
            set fresh {}
            foreach task $tasks {
                incr serial
                if {[catch {split_task $task} jobs]} {
                    lappend failures "[dict get $task label]: $jobs"
                    continue
                }
                if {![llength $jobs]} {
                    if {[catch {{*}[dict get $task done] $task [join_known $task {}]} more]} {
                        lappend failures "[dict get $task label]: $more"
                    } else {
                        lappend fresh {*}$more
                    }
                    continue
                }
                dict set waiting $serial [dict create task $task left [llength $jobs] measures {}]
                foreach job $jobs {
                    lappend queue [dict merge $job [dict create task $serial \
                        spawns [dict get $task spawns] label [dict get $task label]]]
                }
            }
        }
        set queue [order $queue]

        while {$running < $workers && [llength $queue] && ![llength $failures]} {
            set queue [lassign $queue job]
            if {[catch {launch $job} message]} {
                lappend failures "[dict get $job label]: $message"
                continue
            }
            incr running
        }
        if {!$running} {
            break
        }
        vwait [namespace current]::wake

        foreach channel [array names pool] {
            set entry $pool($channel)
            if {![dict get $entry finished]} {
                continue
            }
            unset pool($channel)
            incr running -1
            set job [dict get $entry job]
            set label [dict get $job label]
            if {[dict get $entry error] ne ""} {
                lappend failures "$label: [dict get $entry error]"
                continue
            }
            set seconds [dict get $entry seconds]
            lappend timing [list $label $seconds [dict get $job runs] [dict get $job folder]]
            incr finished
            set busy [expr {$busy + $seconds}]
            if {$progress ne ""} {
                set total [expr {$finished + $running + [llength $queue]}]
                set part [expr {[dict get $job parts] > 1 ? ", part [dict get $job part] of [dict get $job parts]" : ""}]
                {*}$progress [format {[%4d/%-4d] %7.1f core-min  %s%s} $finished $total \
                    [expr {$busy / 60.0}] $label $part]
            }

            # a task whose jobs are all in goes to its done command
            set id [dict get $job task]
            set state [dict get $waiting $id]
            dict set state measures [dict get $job part] [dict get $entry measures]
            dict incr state left -1
            dict set waiting $id $state
            if {[dict get $state left] > 0} {
                continue
            }
            dict unset waiting $id
            set task [dict get $state task]
            set measures {}
            foreach part [lsort -integer [dict keys [dict get $state measures]]] {
                lappend measures {*}[dict get $state measures $part]
            }
            if {[catch {{*}[dict get $task done] $task [join_known $task $measures]} more]} {
                lappend failures "$label: $more"
                continue
            }
            lappend fresh {*}$more
        }
    }

    if {[llength $failures]} {
        set count [llength $failures]
        ::ogsp::spice::fail "$count characterisation job(s) failed\n[join [lrange $failures 0 4] \n]"
    }
    return $timing
}

proc ::ogsp::char::launch {job} {
    variable pool
    set folder [dict get $job folder]
    set work $folder.tmp
    ::ogsp::spice::prepare $work [dict get $job deck] [dict get $job files]
    set channel [open |[concat [::ogsp::spice::command $work deck.sp] [list 2>@1]] r]
    fconfigure $channel -blocking 0 -translation lf
    set pool($channel) [dict create job $job work $work console "" finished 0 \
        error "" measures {} start [clock milliseconds] seconds 0]
    fileevent $channel readable [list [namespace current]::collect $channel]
}

proc ::ogsp::char::collect {channel} {
    variable pool
    variable wake
    append text [read $channel]
    dict append pool($channel) console $text
    if {![eof $channel]} {
        return
    }

    set entry $pool($channel)
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set job [dict get $entry job]
    set work [dict get $entry work]
    set console [dict get $entry console]
    ::ogsp::spice::write_text [file join $work deck.log] $console
    dict set entry seconds [expr {([clock milliseconds] - [dict get $entry start]) / 1000.0}]

    if {$status} {
        dict set entry error "ngspice failed in $work: [::ogsp::spice::exit_reason $console]"
    } elseif {[catch {::ogsp::spice::read_log [file join $work deck.log] [dict get $job runs] \
            [dict get $job names]} measures]} {
        dict set entry error $measures
    } else {
        set folder [dict get $job folder]
        file delete -force $folder
        file rename $work $folder
        dict set entry measures $measures
    }
    dict set entry finished 1
    set pool($channel) $entry
    incr wake
}
