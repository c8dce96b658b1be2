# pinaccess_ogsp_sizeheight_1.lef : abstract whose SIZE height is not a number
MACRO ogsp_sizeheight_1
  SIZE 2.880 BY 3.7x8 ;
END ogsp_sizeheight_1
