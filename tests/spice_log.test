# ------------------------------------------------------------------------------
# spice_log.test : ngspice log reading, no ngspice
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testRoot lib spice.tcl]
set cases [file join $testRoot tests cases]
set names {input_charge level_end}

# ---- good log ----------------------------------------------------------------

test log-1 {a complete log gives every measure of every run} -body {
    ::ogsp::spice::read_log [file join $cases log_good.out] 2 $names
} -result {{input_charge -7.37474e-15 level_end 1.2} {input_charge 7.64374e-15 level_end 5.430483e-8}}

test log-2 {measures outside the asked names are left out} -body {
    ::ogsp::spice::read_log [file join $cases log_good.out] 2 level_end
} -result {{level_end 1.2} {level_end 5.430483e-8}}

# ---- broken logs -------------------------------------------------------------

test log-3 {a missing log is an error} -body {
    ::ogsp::spice::read_log [file join $cases log_absent.out] 2 $names
} -returnCodes error -match glob -result {ngspice log */log_absent.out is missing}

test log-4 {a truncated log is an error} -body {
    ::ogsp::spice::read_log [file join $cases log_truncated.out] 2 $names
} -returnCodes error -match glob -result {ngspice log */log_truncated.out is truncated (no end mark after run 0)}

test log-5 {an empty log is an error} -setup {
    set path [makeFile "" empty.log]
} -body {
    ::ogsp::spice::read_log $path 2 $names
} -cleanup {
    removeFile empty.log
} -returnCodes error -match glob -result {*is truncated*}

test log-6 {a log with non-text bytes is an error} -body {
    ::ogsp::spice::read_log [file join $cases log_garbled.out] 2 $names
} -returnCodes error -match glob -result {ngspice log */log_garbled.out is garbled (it holds non-text bytes)}

test log-7 {a measure that is not a number is an error} -body {
    ::ogsp::spice::read_log [file join $cases log_garbled_value.out] 2 $names
} -returnCodes error -match glob -result {*is garbled (measure input_charge of run 1 reads '7.6#4374e-15')}

test log-8 {a missing measure line is an error} -body {
    ::ogsp::spice::read_log [file join $cases log_no_measure.out] 2 $names
} -returnCodes error -match glob -result {ngspice log */log_no_measure.out has no measure level_end in run 1}

test log-9 {a failed measure is an error even with a clean end} -body {
    ::ogsp::spice::read_log [file join $cases log_failed_measure.out] 2 $names
} -returnCodes error -match glob -result {ngspice reported an error in */log_failed_measure.out: Error: measure  level_end  find(AT) : out of interval}

test log-10 {fewer runs than asked is an error} -body {
    ::ogsp::spice::read_log [file join $cases log_good.out] 3 $names
} -returnCodes error -match glob -result {ngspice log */log_good.out holds 2 runs, not 3}

test log-11 {a measure given twice in one run is an error} -setup {
    set text [::ogsp::spice::read_text [file join $cases log_good.out]]
    regsub {level_end           =  1.200000e\+00\n} $text "&level_end = 1.1\n" text
    set path [makeFile $text twice.log]
} -body {
    ::ogsp::spice::read_log $path 2 $names
} -cleanup {
    removeFile twice.log
} -returnCodes error -match glob -result {*is garbled (measure level_end appears twice in run 0)}

test log-12 {runs out of order are an error} -setup {
    set text [string map {"ogsp_run 1" "ogsp_run 2"} [::ogsp::spice::read_text [file join $cases log_good.out]]]
    set path [makeFile $text order.log]
} -body {
    ::ogsp::spice::read_log $path 2 $names
} -cleanup {
    removeFile order.log
} -returnCodes error -match glob -result {*is garbled (run '2' follows run 0)}

test log-13 {a not-a-number measure is an error} -setup {
    set text [string map {"5.430483e-08" "nan"} [::ogsp::spice::read_text [file join $cases log_good.out]]]
    set path [makeFile $text nan.log]
} -body {
    ::ogsp::spice::read_log $path 2 $names
} -cleanup {
    removeFile nan.log
} -returnCodes error -match glob -result {*measure level_end of run 1 reads 'nan'*}

test log-14 {a step failure is an error} -setup {
    set text [string map {"ogsp_run 1" "doAnalyses: TRAN:  Timestep too small; time = 1e-17\nogsp_run 1"} \
        [::ogsp::spice::read_text [file join $cases log_good.out]]]
    set path [makeFile $text step.log]
} -body {
    ::ogsp::spice::read_log $path 2 $names
} -cleanup {
    removeFile step.log
} -returnCodes error -match glob -result {ngspice reported an error in *: doAnalyses: TRAN:  Timestep too small; time = 1e-17}

test log-15 {a run marked short keeps what it measured and needs no more} -setup {
    set text [string map {"input_charge        =  7.64374e-15 from=  0.00000e+00 to=  3.64386e-09\n" "ogsp_short\n"} \
        [::ogsp::spice::read_text [file join $cases log_good.out]]]
    set path [makeFile $text short.log]
} -body {
    ::ogsp::spice::read_log $path 2 $names
} -cleanup {
    removeFile short.log
} -result {{input_charge -7.37474e-15 level_end 1.2} {short 1 level_end 5.430483e-8}}

cleanupTests
