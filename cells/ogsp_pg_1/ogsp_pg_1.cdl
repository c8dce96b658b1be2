* ------------------------------------------------------------------------------
* ogsp_pg_1.cdl : bit generate and propagate, active low
* ------------------------------------------------------------------------------

.SUBCKT ogsp_pg_1 G_N P_N A_N B_N VDD VSS
*.PININFO A_N:I B_N:I G_N:O P_N:O VDD:B VSS:B

* generate: NOR2 and inverter
MN0 gen A_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 gen B_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 G_N gen VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 gen_stack A_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 gen B_N gen_stack VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 G_N gen VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1

* propagate: NAND2 and inverter
MN3 prop A_N prop_stack VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 prop_stack B_N VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 P_N prop VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 prop A_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 prop B_N VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 P_N prop VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
