# pinaccess_ogsp_sizewidth_1.lef : abstract whose SIZE width is not a number
MACRO ogsp_sizewidth_1
  SIZE 2.8x0 BY 3.780 ;
END ogsp_sizewidth_1
