* ------------------------------------------------------------------------------
* fa_1_hold_standin.spice : behavioural ogsp_fa_1 with known CO_N pulses
* ------------------------------------------------------------------------------

* CO_N leaves its held rail by 30% of VDD while B sits at the level that
* would break the majority: high with A and CI low, low with both high.
.func level(x, supply) {0.5 * (1 + tanh(40 * (x / supply - 0.5)))}
.func majority(a, b, c) {a*b + b*c + a*c - 2*a*b*c}
.func parity(a, b, c) {a + b + c - 2*(a*b + b*c + a*c) + 4*a*b*c}

.subckt ogsp_fa_1 CO_N S_N A B CI VDD VSS
Bco CO_N VSS V = v(VDD,VSS) * (1 - majority(level(v(A,VSS), v(VDD,VSS)), level(v(B,VSS), v(VDD,VSS)), level(v(CI,VSS), v(VDD,VSS))))
+ - 0.3 * v(VDD,VSS) * level(v(B,VSS), v(VDD,VSS)) * (1 - level(v(A,VSS), v(VDD,VSS))) * (1 - level(v(CI,VSS), v(VDD,VSS)))
+ + 0.3 * v(VDD,VSS) * (1 - level(v(B,VSS), v(VDD,VSS))) * level(v(A,VSS), v(VDD,VSS)) * level(v(CI,VSS), v(VDD,VSS))
Bs S_N VSS V = v(VDD,VSS) * (1 - parity(level(v(A,VSS), v(VDD,VSS)), level(v(B,VSS), v(VDD,VSS)), level(v(CI,VSS), v(VDD,VSS))))
.ends
