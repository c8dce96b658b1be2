# ------------------------------------------------------------------------------
# ogsp_cm2_2.tcl : layout of the double-drive carry merge cell
# ------------------------------------------------------------------------------

source [file join $root lib magic draw.tcl]
source [file join $root lib magic carry_merge.tcl]

if {[::ogsp::draw::fingers $sizes] > 1} {
    ::ogsp::merge::folded $cellname $template $sizes \
        [file join $root cells $cellname $cellname.cdl]
    return
}

# Sized down to one finger, the cell takes the plan of ogsp_cm2_1
source [file join $root cells ogsp_cm2_1 ogsp_cm2_1.tcl]
