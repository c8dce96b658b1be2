# pinaccess_ogsp_sizewords_1.lef : abstract whose SIZE has a third length
MACRO ogsp_sizewords_1
  SIZE 2.880 BY 3.780 7.560 ;
END ogsp_sizewords_1
