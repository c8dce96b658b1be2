# pinaccess_ogsp_sizezero_1.lef : abstract of no width
MACRO ogsp_sizezero_1
  SIZE 0 BY 3.780 ;
END ogsp_sizezero_1
