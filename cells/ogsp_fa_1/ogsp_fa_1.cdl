* ------------------------------------------------------------------------------
* ogsp_fa_1.cdl : full adder, transmission-gate XOR, active-low outputs
* ------------------------------------------------------------------------------

.SUBCKT ogsp_fa_1 CO_N S_N A B CI VDD VSS
*.PININFO A:I B:I CI:I CO_N:O S_N:O VDD:B VSS:B

* input inverters, both senses of B and CI
MN0 a_n A VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP0 a_n A VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN1 b_n B VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP1 b_n B VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN2 b_buf b_n VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP2 b_buf b_n VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN3 ci_n CI VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP3 ci_n CI VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN4 ci_buf ci_n VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP4 ci_buf ci_n VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1

* half sum A ^ B: b_n while A is high, b_buf while A is low
MN5 half A b_n VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP5 half a_n b_n VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN6 half a_n b_buf VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP6 half A b_buf VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN7 half_n half VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP7 half_n half VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1

* sum: ci_n while half is high, ci_buf while half is low
MN8 sum half ci_n VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP8 sum half_n ci_n VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN9 sum half_n ci_buf VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP9 sum half ci_buf VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1

* carry: ci_buf while half is high, b_buf while half is low
MN10 carry half ci_buf VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP10 carry half_n ci_buf VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN11 carry half_n b_buf VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP11 carry half b_buf VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1

* output inverters
MN12 S_N sum VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP12 S_N sum VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN13 CO_N carry VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP13 CO_N carry VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
