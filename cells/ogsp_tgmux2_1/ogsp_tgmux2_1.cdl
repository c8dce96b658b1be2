* ------------------------------------------------------------------------------
* ogsp_tgmux2_1.cdl : sum-select mux, transmission-gate select
* ------------------------------------------------------------------------------

.SUBCKT ogsp_tgmux2_1 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B

* data and select inverters
MN0 data0_n A0 VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP0 data0_n A0 VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN1 data1_n A1 VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP1 data1_n A1 VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN2 select_n S VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP2 select_n S VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1

* transmission gates: data0_n while S is low, data1_n while S is high
MN3 mix select_n data0_n VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP3 mix S data0_n VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN4 mix S data1_n VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP4 mix select_n data1_n VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1

* output inverter
MN5 X mix VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 X mix VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
