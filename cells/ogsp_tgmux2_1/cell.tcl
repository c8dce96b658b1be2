# ------------------------------------------------------------------------------
# cell.tcl : ogsp_tgmux2_1 function, pins and sizing
# ------------------------------------------------------------------------------

# wn and wp are the output inverter's widths; the inverters and
# transmission gates ahead of it scale with them.
set cell {
    name        ogsp_tgmux2_1
    summary     {Sum-select mux, transmission-gate select}
    footprint   ogsp_tgmux2
    inputs      {A0 A1 S}
    outputs     {X}
    function    {X {(A0 & !S) | (A1 & S)}}
    sizing      {wn 0.74 wp 1.12 l 0.13}
    sidepath    {}
    nodes       {mix {!((A0 & !S) | (A1 & S))}}
}
