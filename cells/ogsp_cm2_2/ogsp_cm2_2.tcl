# ------------------------------------------------------------------------------
# ogsp_cm2_2.tcl : layout of the double-drive carry merge cell
# ------------------------------------------------------------------------------

# Drawn with the plans of ogsp_cm2_1, which pick one or two fingers from the
# sizes; at its library sizing every device of this cell is two fingers.
source [file join $root cells ogsp_cm2_1 ogsp_cm2_1.tcl]
