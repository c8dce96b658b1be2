* ------------------------------------------------------------------------------
* ogsp_cm2_2.cdl : carry merge, active-low generate and propagate, double drive
* ------------------------------------------------------------------------------

.SUBCKT ogsp_cm2_2 GG_N GP_N G_N P_N GPREV_N PPREV_N VDD VSS
*.PININFO G_N:I P_N:I GPREV_N:I PPREV_N:I GG_N:O GP_N:O VDD:B VSS:B

* group generate: OAI21 and inverter
MN0 merge G_N merge_stack VSS sg13_lv_nmos m=1 w=930.00n l=130.00n ng=2
MN1 merge_stack P_N VSS VSS sg13_lv_nmos m=1 w=930.00n l=130.00n ng=2
MN2 merge_stack GPREV_N VSS VSS sg13_lv_nmos m=1 w=930.00n l=130.00n ng=2
MN3 GG_N merge VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP0 merge G_N VDD VDD sg13_lv_pmos m=1 w=1.40u l=130.00n ng=2
MP1 merge P_N merge_pstack VDD sg13_lv_pmos m=1 w=1.40u l=130.00n ng=2
MP2 merge_pstack GPREV_N VDD VDD sg13_lv_pmos m=1 w=1.40u l=130.00n ng=2
MP3 GG_N merge VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2

* group propagate: NOR2 and inverter
MN4 group P_N VSS VSS sg13_lv_nmos m=1 w=930.00n l=130.00n ng=2
MN5 group PPREV_N VSS VSS sg13_lv_nmos m=1 w=930.00n l=130.00n ng=2
MN6 GP_N group VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP4 group_stack P_N VDD VDD sg13_lv_pmos m=1 w=1.40u l=130.00n ng=2
MP5 group PPREV_N group_stack VDD sg13_lv_pmos m=1 w=1.40u l=130.00n ng=2
MP6 GP_N group VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
