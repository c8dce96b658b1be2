# ------------------------------------------------------------------------------
# reports.tcl : readers of the detailed router's report and log
# ------------------------------------------------------------------------------

namespace eval pinaccess {}

proc pinaccess::fail {message} {
    throw PINACCESS $message
}

proc pinaccess::plural {count noun} {
    return [expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}]
}

proc pinaccess::read_text {path what} {
    if {![file exists $path]} {
        fail "the $what $path is missing"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot read the $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ---- route DRC report --------------------------------------------------------

# Violations of the router's DRC report as {type layer box} lists. An empty
# report is the router's way of saying there is none.
proc pinaccess::read_drc {path} {
    set violations {}
    set type ""
    set number 0
    foreach line [split [read_text $path "route DRC report"] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set number_re {-?[0-9]+(?:\.[0-9]+)?}
        set box_re "\\(\\s*($number_re),\\s*($number_re)\\s*\\)"
        if {[regexp {^violation type: (\S.*)$} $line -> next]} {
            if {$type ne ""} {
                fail "$path:$number: violation '$type' has no bbox"
            }
            set type [string trim $next]
        } elseif {[regexp {^\s+(srcs|comment|congestion information):} $line]} {
            if {$type eq ""} {
                fail "$path:$number: '[string trim $line]' outside a violation"
            }
        } elseif {[regexp "^\\s+bbox = $box_re - $box_re on Layer (\\S+)\$" $line \
                -> x1 y1 x2 y2 layer]} {
            if {$type eq ""} {
                fail "$path:$number: bbox outside a violation"
            }
            lappend violations [list $type $layer [list $x1 $y1 $x2 $y2]]
            set type ""
        } else {
            fail "$path:$number: cannot read '[string trim $line]'"
        }
    }
    if {$type ne ""} {
        fail "$path ends inside violation '$type'"
    }
    return $violations
}

# ---- route log ---------------------------------------------------------------

# The router's last violation count, once its log shows that it finished
# with every pin accessed and none left open
proc pinaccess::read_route_log {path} {
    set text [read_text $path "route log"]
    set patterns {
        {no access point}
        {does not have (any|valid) access point}
        {no preferred access point}
        {not connected to}
        {unconnected}
        {unrouted}
    }
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp -nocase $pattern $line]} {
                fail "route log: [string trim $line]"
            }
        }
        if {[regexp {^\[ERROR } $line] || [regexp {^Error: } $line]} {
            fail "route log: [string trim $line]"
        }
    }
    set missing [regexp -all -inline {#stdCellPinNoAp\s*=\s*(\d+)} $text]
    if {![llength $missing]} {
        fail "the route log $path holds no pin access summary"
    }
    foreach {match count} $missing {
        if {$count > 0} {
            fail "route log: the pin access left [plural $count pin] without an access point"
        }
    }
    if {![regexp {\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        fail "the route log $path does not show the detailed route finishing"
    }
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $text]
    if {![llength $counts]} {
        fail "the route log $path holds no violation count"
    }
    return [lindex $counts end]
}

# ---- access points -----------------------------------------------------------

# Least count over the access classes of one orientation, from a list of
# {class count} pairs
proc pinaccess::least {pairs} {
    if {![llength $pairs]} {
        fail "no access class to count"
    }
    set least ""
    foreach pair $pairs {
        set count [lindex $pair 1]
        if {![string is integer -strict $count] || $count < 0} {
            fail "access count '$count' is not a count"
        }
        if {$least eq "" || $count < $least} {
            set least $count
        }
    }
    return $least
}
