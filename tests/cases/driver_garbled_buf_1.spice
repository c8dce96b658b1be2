* driver_garbled_buf_1.spice : a buffer netlist cut off mid-line, for the edge recorder's tests
.subckt sg13g2_buf_1 X A VDD VSS
X0 X net1 VSS VSS sg13_lv_nmos ad=0.2886p pd=2.26u as=0.14875p ps=1.16u w=0.74u l=0.13u
X1 X net1 VDD VDD sg13_lv_pmos ad=0.42p pd=2.99u as=0.2114p ps=1.54u w=1.12u l=0.13u
X2 VDD A net1 VDD sg13_lv_pm
