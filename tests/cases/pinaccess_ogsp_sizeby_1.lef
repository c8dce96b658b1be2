# pinaccess_ogsp_sizeby_1.lef : abstract whose SIZE has X in place of BY
MACRO ogsp_sizeby_1
  SIZE 2.880 X 3.780 ;
END ogsp_sizeby_1
