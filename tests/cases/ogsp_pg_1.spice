* ogsp_pg_1 from its CDL, kit device calls and added wiring capacitance
.SUBCKT ogsp_pg_1 G_N P_N A_N B_N VDD VSS
XMN0 gen A_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XMN1 gen B_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XMN2 G_N gen VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XMP0 gen_stack A_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XMP1 gen B_N gen_stack VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XMP2 G_N gen VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XMN3 prop A_N prop_stack VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XMN4 prop_stack B_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XMN5 P_N prop VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XMP3 prop A_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XMP4 prop B_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XMP5 P_N prop VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
C0 gen VSS 0.9f
C1 prop VSS 0.9f
C2 G_N VSS 0.6f
C3 P_N VSS 0.6f
C4 gen_stack VSS 0.2f
C5 prop_stack VSS 0.2f
C6 A_N VSS 0.3f
C7 B_N VSS 0.3f
.ENDS
