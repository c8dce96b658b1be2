* ------------------------------------------------------------------------------
* ogsp_fa_1.cdl : full adder, transmission-gate XOR, active-low outputs
* ------------------------------------------------------------------------------

.SUBCKT ogsp_fa_1 CO_N S_N A B CI VDD VSS
*.PININFO A:I B:I CI:I CO_N:O S_N:O VDD:B VSS:B

* input inverters
MN0 b_n B VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP0 b_n B VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN1 ci_n CI VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP1 ci_n CI VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1

* half sum: half = A ^ B, half_n = A ? B : b_n
MN2 b_n_data B VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP2 b_n_data B VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN3 a_n A VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP3 a_n A VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN4 b_data b_n VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP4 b_data b_n VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN5 half A b_n_data VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP5 half A b_data VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN6 half a_n b_data VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP6 half a_n b_n_data VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN7 half_n half VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP7 half_n half VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1

* carry: maj(A, B, CI) as a mirror gate on a_n, b_n and ci_n
MN8 carry_split b_n VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MN9 carry a_n carry_split VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MN10 carry b_n carry_stack VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MN11 carry_stack ci_n VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MN12 carry_split ci_n VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP8 carry_psplit b_n VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP9 carry a_n carry_psplit VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP10 carry b_n carry_pstack VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP11 carry_pstack ci_n VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MP12 carry_psplit ci_n VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1

* carry output inverter, in two halves either side of CO_N
MN13 CO_N carry VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MN14 CO_N carry VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n ng=1
MP13 CO_N carry VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP14 CO_N carry VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1

* sum: A ^ B ^ CI = half_n ? CI : ci_n
MN15 sum_select half_n VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP15 sum_select half_n VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN16 sum_ci ci_n VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP16 sum_ci ci_n VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN17 sum_ci_n CI VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP17 sum_ci_n CI VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN18 sum half_n sum_ci VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP18 sum half_n sum_ci_n VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN19 sum sum_select sum_ci_n VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP19 sum sum_select sum_ci VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN20 S_N sum VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP20 S_N sum VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
