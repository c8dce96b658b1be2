# pinaccess_ogsp_sizehuge_1.lef : abstract one metre wide
MACRO ogsp_sizehuge_1
  SIZE 1000000 BY 3.780 ;
END ogsp_sizehuge_1
