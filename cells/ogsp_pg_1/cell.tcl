# ------------------------------------------------------------------------------
# cell.tcl : ogsp_pg_1 function, pins and sizing
# ------------------------------------------------------------------------------

set cell {
    name        ogsp_pg_1
    summary     {Bit generate and propagate, active low}
    footprint   ogsp_pg
    inputs      {A_N B_N}
    outputs     {G_N P_N}
    function    {G_N {A_N | B_N} P_N {A_N & B_N}}
    sizing      {wn 0.74 wp 1.12 l 0.13}
    sidepath    {}
}
