# pinaccess_ogsp_sizenan_1.lef : abstract whose SIZE height is NaN
MACRO ogsp_sizenan_1
  SIZE 2.880 BY NaN ;
END ogsp_sizenan_1
