# ------------------------------------------------------------------------------
# cell.tcl : ogsp_cm2_1 function, pins and sizing
# ------------------------------------------------------------------------------

set cell {
    name        ogsp_cm2_1
    summary     {Carry merge of active-low generate and propagate}
    footprint   ogsp_cm2
    inputs      {G_N P_N GPREV_N PPREV_N}
    outputs     {GG_N GP_N}
    function    {GG_N {G_N & (P_N | GPREV_N)} GP_N {P_N | PPREV_N}}
    sizing      {wn 0.74 wp 1.12 l 0.13}
    sidepath    {}
}
