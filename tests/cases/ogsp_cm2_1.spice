* ogsp_cm2_1 from its CDL, M devices as an extractor may write them, with added wiring capacitance
.SUBCKT ogsp_cm2_1 GG_N GP_N G_N P_N GPREV_N PPREV_N VDD VSS
MN0 merge G_N merge_stack VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN1 merge_stack P_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN2 merge_stack GPREV_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN3 GG_N merge VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP0 merge G_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP1 merge P_N merge_pstack VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP2 merge_pstack GPREV_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP3 GG_N merge VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MN4 group P_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN5 group PPREV_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MN6 GP_N group VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP4 group_stack P_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP5 group PPREV_N group_stack VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
MP6 GP_N group VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
C0 merge VSS 1.1f
C1 group VSS 0.9f
C2 GG_N VSS 0.6f
C3 GP_N VSS 0.6f
C4 merge_stack VSS 0.3f
C5 merge_pstack VSS 0.2f
C6 group_stack VSS 0.2f
C7 P_N VSS 0.4f
.ENDS
.end
