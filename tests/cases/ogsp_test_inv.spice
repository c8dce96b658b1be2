* inverter with a weak pull-up, so a swapped edge shows in the tables
.subckt ogsp_test_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.30u l=130.00n ng=1
C0 Y VSS 0.5f
.ends
