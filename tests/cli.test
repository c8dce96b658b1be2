# ------------------------------------------------------------------------------
# cli.test : command line refusals
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set project [copy_project]
set tool [list tclsh [file join $project ogsparse.tcl]]

# ---- bad input stops before any file is written ----------------------------------

foreach {name words pattern} {
    unknown-cell     {cell build nand9_1}                 {unknown cell 'nand9_1'}
    unknown-option   {cell build cm2_1 -wx 1.0}           {unknown option -wx}
    missing-value    {cell build cm2_1 -wn}               {option -wn needs a value}
    text-width       {cell build cm2_1 -wn wide}          {-wn must be a number, not 'wide'}
    zero-width       {cell build cm2_1 -wp 0}             {-wp must be above zero, not 0}
    negative-width   {cell build cm2_1 -wn -0.5}          {-wn must be above zero, not -0.5}
    short-channel    {cell build cm2_1 -l 0.125}          {-l must be at least 0.13 um}
    long-channel     {cell build cm2_1 -l 0.505}          {-l must be at most 0.5 um}
    narrow-device    {cell build pg_1 -wn 0.2}            {below the 0.3 um least width}
    unknown-command  {cell place cm2_1}                   {unknown command 'cell place'}
    no-command       {}                                   {no command given}
    views-option     {views all -fast}                    {'views all' takes no options}
} {
    test refusal-$name "one clear line and no file for '$words'" -body {
        lassign [run_command {*}$tool {*}$words] code output
        list $code [string match "ogsparse: *$pattern*" [lindex [split $output \n] 0]] \
            [file exists [file join $project build]]
    } -result {1 1 0}
}

test refusal-wide-device "a width past two fingers of the row is refused" -body {
    lassign [run_command {*}$tool cell build cm2_1 -wp 3.0] code output
    list $code [regexp {^ogsparse: MP\d would be 3\.000 um wide, above the [0-9.]+ um that two fingers get in the row$} $output] \
        [file exists [file join $project build]]
} -result {1 1 0}

test refusal-missing-kit "a PDK_ROOT without the kit fails in one line" -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join [tcltest::temporaryDirectory] nokit]
    lassign [run_command {*}$tool cell build cm2_1] code output
    set env(PDK_ROOT) $saved
    list $code [llength [split [string trim $output] \n]] [string match "ogsparse: *" $output] \
        [file exists [file join $project build]]
} -result {1 1 1 0}

test prefix-optional "a cell is found with or without its prefix" -body {
    source [file join $project lib ogsparse.tcl]
    list [::ogsp::resolve_cell cm2_1] [::ogsp::resolve_cell ogsp_cm2_1]
} -result {ogsp_cm2_1 ogsp_cm2_1}

file delete -force $project
cleanupTests
