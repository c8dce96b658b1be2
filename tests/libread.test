# ------------------------------------------------------------------------------
# libread.test : Liberty reader refusals and table reads
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testRoot lib libread.tcl]
set cases [file join $testRoot tests cases]

proc case_path {name} {
    global cases
    return [file join $cases $name]
}

proc read_case {name} {
    return [::ogsp::libread::read [case_path $name]]
}

# The first table of a cell's first timing group
proc first_table {cell {type cell_rise}} {
    set library [read_case libread_tables.lib]
    set pin [lindex [::ogsp::libread::children [::ogsp::libread::cell $library $cell] pin] 0]
    set timing [lindex [::ogsp::libread::children $pin timing] 0]
    return [::ogsp::libread::table $library [lindex [::ogsp::libread::children $timing $type] 0]]
}

# ---- parsing -------------------------------------------------------------------

test parse-two-libraries "a file of two top groups is refused" -body {
    read_case libread_two_libraries.lib
} -returnCodes error -result "[case_path libread_two_libraries.lib]: holds 2 top groups, not one library"

test parse-empty "a file of comments alone is refused" -body {
    read_case libread_empty.lib
} -returnCodes error -result "[case_path libread_empty.lib]: holds 0 top groups, not one library"

test parse-stray-brace "a closing brace past the library is refused" -body {
    read_case libread_stray_brace.lib
} -returnCodes error -result "[case_path libread_stray_brace.lib]: '\}' without a group"

test parse-unexpected "a statement that starts with a semicolon is refused" -body {
    read_case libread_unexpected.lib
} -returnCodes error -result "[case_path libread_unexpected.lib]: unexpected ';' in library (unexpected)"

test parse-unclosed "a parenthesis that never closes is refused" -body {
    read_case libread_unclosed.lib
} -returnCodes error -result "[case_path libread_unclosed.lib]: 'index_1 (' is never closed"

test parse-no-colon "an attribute without its colon is refused" -body {
    read_case libread_no_colon.lib
} -returnCodes error -result "[case_path libread_no_colon.lib]: 'time_unit' is followed by '\"1ns\"', not ':' or '('"

test parse-cut-off "a library that ends inside a cell is refused" -body {
    read_case libread_cut_off.lib
} -returnCodes error -result "[case_path libread_cut_off.lib]: cell (inv) is cut off before its '\}'"

test parse-not-library "a lone cell group is refused" -body {
    read_case libread_not_library.lib
} -returnCodes error -result "[case_path libread_not_library.lib]: top group is cell, not library"

test parse-missing "a missing file is refused" -body {
    read_case libread_none.lib
} -returnCodes error -result "cannot read Liberty [case_path libread_none.lib]"

test parse-folder "a folder is refused" -body {
    ::ogsp::libread::read $cases
} -returnCodes error -result "cannot read Liberty $cases"

# ---- attributes ----------------------------------------------------------------

test attribute-number "a number attribute is read" -body {
    ::ogsp::libread::number [::ogsp::libread::cell [read_case libread_tables.lib] good] area
} -result 3.6288

test attribute-garbled "an area that is no number is refused" -body {
    ::ogsp::libread::number [::ogsp::libread::cell [read_case libread_tables.lib] garbled_area] area
} -returnCodes error -result {cell (garbled_area): area '3.6x' is not a number}

test attribute-missing "a missing attribute is refused" -body {
    ::ogsp::libread::number [::ogsp::libread::cell [read_case libread_tables.lib] empty_row] area
} -returnCodes error -result {cell (empty_row) has no area}

test cell-missing "a missing cell is refused" -body {
    ::ogsp::libread::cell [read_case libread_tables.lib] absent
} -returnCodes error -result "[case_path libread_tables.lib] has no cell absent"

test pin-missing "a missing pin is refused" -body {
    ::ogsp::libread::pin [::ogsp::libread::cell [read_case libread_tables.lib] good] B
} -returnCodes error -result {cell good has no pin B}

test arcs-no-related-pin "a timing group without related_pin is refused" -body {
    set library [read_case libread_tables.lib]
    ::ogsp::libread::arcs $library [::ogsp::libread::cell $library no_related_pin]
} -returnCodes error -result {timing of no_related_pin has no related_pin}

# ---- tables --------------------------------------------------------------------

test table-template "a table takes its indices from its template" -body {
    first_table good
} -result {index_1 {0.1 0.5} index_2 {0.01 0.04 0.08} values {{0.1 0.2 0.3} {0.2 0.4 0.6}}}

test table-own-index "an index of the table's own replaces its template's" -body {
    dict get [first_table good cell_fall] index_1
} -result {0.2 0.6}

# Rows 0.2 and 0.6 ns and columns 0.04 and 0.08 pF hold 0.21, 0.31 and 0.41,
# 0.61. Shares 0.5 and 0.25 give 0.235 and 0.46, so 0.235 + 0.225 x 0.5.
test table-lookup "a point between grid points agrees with the hand value" -body {
    format %.6f [::ogsp::libread::lookup [first_table good cell_fall] 0.4 0.05]
} -result 0.347500

test table-empty-row "a table with an empty row is refused" -body {
    first_table empty_row
} -returnCodes error -result {cell_rise (delay_2x3) has a row of 0 values for 3 index_2 values}

test table-short-row "a row one value short is refused" -body {
    first_table short_row
} -returnCodes error -result {cell_rise (delay_2x3) has a row of 2 values for 3 index_2 values}

test table-long-row "a row one value long is refused" -body {
    first_table long_row
} -returnCodes error -result {cell_rise (delay_2x3) has a row of 4 values for 3 index_2 values}

test table-extra-row "a row past index_1 is refused" -body {
    first_table extra_row
} -returnCodes error -result {cell_rise (delay_2x3) has 3 rows for 2 index_1 values}

test table-no-values "a table without values is refused" -body {
    first_table no_values
} -returnCodes error -result {cell_rise (delay_2x3) has no values}

test table-no-index "a template without index_2 is refused" -body {
    first_table no_index_2
} -returnCodes error -result {cell_rise (slew_only) has no index_2 and its template slew_only gives none}

test table-unknown-template "a table whose template is missing is refused" -body {
    first_table unknown_template
} -returnCodes error -result {cell_rise (delay_9x9) has no index_1 and its template delay_9x9 gives none}

test table-garbled-value "a value that is no number is refused" -body {
    first_table garbled_value
} -returnCodes error -result {cell_rise (delay_2x3): '0.4.5' is not a number}

test table-garbled-index "an index value that is no number is refused" -body {
    first_table garbled_index
} -returnCodes error -result {cell_rise (delay_2x3): 'O.08' is not a number}

test table-equal-index "an index that repeats its last value is refused" -body {
    first_table equal_index
} -returnCodes error -result {cell_rise (delay_2x3): index_2 does not rise from 0.04 to 0.04}

test table-falling-index "an index that falls is refused" -body {
    first_table falling_index
} -returnCodes error -result {cell_rise (delay_2x3): index_1 does not rise from 0.5 to 0.1}

cleanupTests
