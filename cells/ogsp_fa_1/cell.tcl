# ------------------------------------------------------------------------------
# cell.tcl : ogsp_fa_1 function, pins and sizing
# ------------------------------------------------------------------------------

# wn and wp are the output inverters' widths; the inverters and
# transmission gates ahead of them scale with them.
set cell {
    name        ogsp_fa_1
    summary     {Full adder, transmission-gate XOR, active-low sum and carry}
    footprint   ogsp_fa
    inputs      {A B CI}
    outputs     {S_N CO_N}
    function    {S_N {!(A ^ B ^ CI)} CO_N {!((A & B) | (A & CI) | (B & CI))}}
    sizing      {wn 0.74 wp 1.12 l 0.13}
    sidepath    {}
    nodes       {half {A ^ B} sum {A ^ B ^ CI} carry {(A & B) | (A & CI) | (B & CI)}}
}
