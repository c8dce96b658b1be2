# ------------------------------------------------------------------------------
# cell.tcl : ogsp_cm2_2 function, pins and sizing
# ------------------------------------------------------------------------------

# wn and wp are the output inverters' widths, which -wn and -wp set; the
# first stage scales with them.
set cell {
    name        ogsp_cm2_2
    summary     {Carry merge of active-low generate and propagate, double drive}
    footprint   ogsp_cm2
    inputs      {G_N P_N GPREV_N PPREV_N}
    outputs     {GG_N GP_N}
    function    {GG_N {G_N & (P_N | GPREV_N)} GP_N {P_N | PPREV_N}}
    sizing      {wn 1.48 wp 2.24 l 0.13}
    drive       2
    sidepath    {}
}
