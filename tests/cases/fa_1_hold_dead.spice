* ------------------------------------------------------------------------------
* fa_1_hold_dead.spice : ogsp_fa_1 stand-in whose outputs never move
* ------------------------------------------------------------------------------

.subckt ogsp_fa_1 CO_N S_N A B CI VDD VSS
Rco CO_N VDD 1k
Rs S_N VDD 1k
.ends
